* ============================================================================
*  testbench_fixed_level.spice   cm10t hold testbench with BL fixed at 1.8 V
* ============================================================================

**.subckt cm10t_hsnm
xcell bl blb wl wwl wcs vdd 0 q qb cm10t_nodes
VBL bl 0 1.8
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
