* ============================================================================
*  testbench_cm10t_lines_on_cm6t.spice   cm6t hold testbench driving cm10t's write lines
* ============================================================================

**.subckt cm6t_hsnm
xcell bl blb wl vdd 0 q qb cm6t_nodes
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 0
VWWL wwl 0 0
VWCS wcs 0 0
VVDD vdd 0 {vdd}
VFQ forceq 0 0
VFQB forceqb 0 0
RFQ forceq q 1 m=1
RFQB forceqb qb 1e12 m=1
.lib /kit/sky130.lib.spice tt
.param vdd=1.8
**.ends
.end
