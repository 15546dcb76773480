* ============================================================================
*  testbench_pwl_garbled.spice   cm10t retention testbench with a PWL short of its last level
* ============================================================================

**.subckt cm10t_retention
xcell bl blb wl wwl wcs vdd 0 q qb cm10t_nodes
VVDD vdd 0 PWL(0.000n {vdd} 1000.000n {vdd} 2000.000n {vhold} 102000.000n {vhold} 103000.000n {vdd})
VBL bl 0 PWL(0.000n {vdd} 10.000n {vdd} 10.100n {vdd} 80.000n {vdd} 80.100n {vdd} 1000.000n {vdd} 2000.000n {vhold}
+ 102000.000n {vhold} 103000.000n {vdd})
VBLB blb 0 PWL(0.000n {vdd} 10.000n {vdd} 10.100n 0 80.000n 0 80.100n {vdd} 1000.000n {vdd} 2000.000n {vhold}
+ 102000.000n {vhold} 103000.000n {vdd})
VWL wl 0 0
VWWL wwl 0 PWL(0.000n 0 20.000n 0 20.100n {vdd} 70.000n {vdd} 70.100n)
VWCS wcs 0 PWL(0.000n 0 20.000n 0 20.100n {vdd} 70.000n {vdd} 70.100n 0)
.lib /kit/sky130.lib.spice tt
.param vdd=1.8
.param vhold=0.3
**.ends
.end
