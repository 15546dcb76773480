# ============================================================================
#  sizing_missing_device.toml   cm10t sizes with no entry for NR
# ============================================================================

# Every device of the cell description but NR has a size, so the sizing
# reader must refuse the file.

cell      = "cm10t"
generator = "cutmargin size"
spec      = "specs/cm10t.toml"
unit      = "um"

# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

[devices]
PL  = { w = 0.42, l = 0.15 }
NL  = { w = 0.52, l = 0.15 }
PR  = { w = 0.42, l = 0.15 }
AL  = { w = 0.42, l = 0.25 }
AR  = { w = 0.42, l = 0.25 }
WOL = { w = 0.42, l = 0.15 }
WIL = { w = 0.42, l = 0.15 }
WOR = { w = 0.42, l = 0.15 }
WIR = { w = 0.42, l = 0.15 }
