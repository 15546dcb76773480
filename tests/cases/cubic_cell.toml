# ============================================================================
#  cubic_cell.toml   one-node cell with a cubic current
# ============================================================================

name   = "cubic"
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
