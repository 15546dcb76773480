# ============================================================================
#  cm6t.toml   device sizes of the cm6t bit cell
# ============================================================================

# Written by cutmargin size from specs/cm6t.toml. Change the spec and run
# the sizer again rather than editing this file.

cell      = "cm6t"
generator = "cutmargin size"
spec      = "specs/cm6t.toml"
unit      = "um"

# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

[devices]
PL = { w = 0.42, l = 0.15 }
NL = { w = 0.42, l = 0.15 }
PR = { w = 0.42, l = 0.15 }
NR = { w = 0.42, l = 0.15 }
AL = { w = 0.42, l = 0.25 }
AR = { w = 0.42, l = 0.25 }

# ----------------------------------------------------------------------------
#  Predicted margins at the worst corner
# ----------------------------------------------------------------------------

[predicted]
hsnm_mv    = { value = 683.6, corner = "tt_hot", min = 450, guard = 90 }
rsnm_mv    = { value = 309.0, corner = "ff_cold", min = 250, guard = 50 }
hsnm_mc_mv = { value = 625.2, corner = "tt", min = 250, guard = 50 }
wti_ua     = { value = 13.2, corner = "ss_cold", min = 5, guard = 1 }
drv_mv     = { value = 320.0, corner = "ss_hot", max = 700, guard = 140 }
