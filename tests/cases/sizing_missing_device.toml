# ============================================================================
#  cm10t.toml   device sizes of the cm10t bit cell
# ============================================================================

# These are the start sizes of the plan (cutmargin-sizer architecture,
# section 2.1), entered from its device table. `cutmargin size cm10t` will
# write this file from specs/cm10t.toml and then name itself below.

cell      = "cm10t"
generator = "start sizes of the plan, section 2.1"
spec      = "none"
unit      = "um"

# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

[devices]
PL  = { w = 0.42, l = 0.15 }
NL  = { w = 0.84, l = 0.15 }
PR  = { w = 0.42, l = 0.15 }
AL  = { w = 0.42, l = 0.15 }
AR  = { w = 0.42, l = 0.15 }
WOL = { w = 0.84, l = 0.15 }
WIL = { w = 0.84, l = 0.15 }
WOR = { w = 0.84, l = 0.15 }
WIR = { w = 0.84, l = 0.15 }
