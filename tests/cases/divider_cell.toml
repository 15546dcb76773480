# ============================================================================
#  divider_cell.toml   resistive stand-in for a write-trip sweep
# ============================================================================

name   = "divider"
ports  = ["BL", "BLB", "WL", "VDD", "VSS"]
supply = "VDD"
ground = "VSS"

[devices]

[roles]
storage    = ["Q", "QB"]
bit_lines  = ["BL", "BLB"]
read_port  = ["WL"]
write_port = ["WL"]
word_lines = ["WL"]
