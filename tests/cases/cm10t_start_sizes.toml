# ============================================================================
#  cm10t_start_sizes.toml   start sizes of cm10t for hand calculations
# ============================================================================

# The hand calculations of the tests are worked at these sizes, so they
# stay fixed whatever the sizer writes into sizing/cm10t.toml.

cell      = "cm10t"
generator = "start sizes"
spec      = "none"
unit      = "um"

# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

[devices]
PL  = { w = 0.42, l = 0.15 }
NL  = { w = 0.84, l = 0.15 }
PR  = { w = 0.42, l = 0.15 }
NR  = { w = 0.84, l = 0.15 }
AL  = { w = 0.42, l = 0.15 }
AR  = { w = 0.42, l = 0.15 }
WOL = { w = 0.84, l = 0.15 }
WIL = { w = 0.84, l = 0.15 }
WOR = { w = 0.84, l = 0.15 }
WIR = { w = 0.84, l = 0.15 }
