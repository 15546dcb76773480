# ============================================================================
#  latch_cell.toml   cross-coupled inverter pair with no access devices
# ============================================================================

name   = "latch"
ports  = ["BL", "BLB", "WL", "VDD", "VSS"]
supply = "VDD"
ground = "VSS"

[devices]
PL = { type = "pfet_01v8", d = "QB", g = "Q",  s = "VDD", b = "VDD" }
NL = { type = "nfet_01v8", d = "QB", g = "Q",  s = "VSS", b = "VSS" }
PR = { type = "pfet_01v8", d = "Q",  g = "QB", s = "VDD", b = "VDD" }
NR = { type = "nfet_01v8", d = "Q",  g = "QB", s = "VSS", b = "VSS" }

[roles]
storage    = ["Q", "QB"]
bit_lines  = ["BL", "BLB"]
read_port  = ["WL"]
write_port = ["WL"]
word_lines = ["WL"]
pull_up    = ["PL", "PR"]
pull_down  = ["NL", "NR"]
