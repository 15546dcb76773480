# ============================================================================
#  limits_repeated_corner.toml   two corners of one name
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 125
