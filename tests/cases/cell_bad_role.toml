# ============================================================================
#  cm10t.toml   cell description of the cm10t bit cell
# ============================================================================

name   = "cm10t"
ports  = ["BL", "BLB", "WL", "WWL", "WCS", "VDD", "VSS"]
supply = "VDD"
ground = "VSS"

# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

[devices]
PL  = { type = "pfet_01v8", d = "QB",  g = "Q",   s = "VDD", b = "VDD", role = "pull-up, left" }
NL  = { type = "nfet_01v8", d = "QB",  g = "Q",   s = "VSS", b = "VSS", role = "pull-down, left" }
PR  = { type = "pfet_01v8", d = "Q",   g = "QB",  s = "VDD", b = "VDD", role = "pull-up, right" }
NR  = { type = "nfet_01v8", d = "Q",   g = "QB",  s = "VSS", b = "VSS", role = "pull-down, right" }
AL  = { type = "nfet_01v8", d = "BL",  g = "WL",  s = "Q",   b = "VSS", role = "read access" }
AR  = { type = "nfet_01v8", d = "BLB", g = "WL",  s = "QB",  b = "VSS", role = "read access" }
WOL = { type = "nfet_01v8", d = "BL",  g = "WCS", s = "SQ",  b = "VSS", role = "write, column" }
WIL = { type = "nfet_01v8", d = "SQ",  g = "WWL", s = "Q",   b = "VSS", role = "write, row" }
WOR = { type = "nfet_01v8", d = "BLB", g = "WCS", s = "SQB", b = "VSS", role = "write, column" }
WIR = { type = "nfet_01v8", d = "SQB", g = "WWL", s = "QB",  b = "VSS", role = "write, row" }

# ----------------------------------------------------------------------------
#  Bench roles
# ----------------------------------------------------------------------------

# The benches drive the lines of a port to VDD to open it, and hold every
# other word line at VSS. Bit lines are precharged to VDD unless a bench
# drives them.

[roles]
storage      = ["Q", "QB"]
stacked      = ["SQ", "SQB"]
bit_lines    = ["BL", "BLB"]
read_port    = ["WLX"]
write_port   = ["WWL", "WCS"]
word_lines   = ["WL", "WWL", "WCS"]
pull_up      = ["PL", "PR"]
pull_down    = ["NL", "NR"]
read_access  = ["AL", "AR"]
write_access = ["WOL", "WIL", "WOR", "WIR"]
