* ============================================================================
*  testbench_garbled.spice   cm10t hold testbench cut off in its instance line
* ============================================================================

**.subckt cm10t_hsnm
xcell bl blb wl wwl cm10t_nodes
