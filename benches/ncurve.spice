* ============================================================================
*  ncurve.spice   N-curve testbench of a bit cell
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
*  Supplies and lines
* ----------------------------------------------------------------------------

@SOURCES@

* ----------------------------------------------------------------------------
*  Cell and forcing source
* ----------------------------------------------------------------------------

XDUT  @PINS@  @CELL@
VFQ   q  0  0

* ----------------------------------------------------------------------------
*  Sweep
* ----------------------------------------------------------------------------

* ngspice counts a source's current from its positive node through the source,
* so the current driven into Q is -i(VFQ).
.control
set wr_singlescale
set wr_vecnames
set numdgt = 8
dc VFQ 0 @VDD@ @STEP@
let iq = -i(VFQ)
wrdata @OUTPUT@ v(q) iq v(qb)
quit
.endc

.end
