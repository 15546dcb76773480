* ============================================================================
*  drv.spice   hold butterflies over falling supply
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
*  Supplies and lines
* ----------------------------------------------------------------------------

* Bit lines hang on the supply through zero-volt sources, so they stay
* precharged to it as it falls.
@SOURCES@

* ----------------------------------------------------------------------------
*  Cell and forcing sources
* ----------------------------------------------------------------------------

XDUT  @PINS@  @CELL@
VFQ   forceq   0  0
VFQB  forceqb  0  0
RFQ   forceq   q   1
RFQB  forceqb  qb  1e12

* ----------------------------------------------------------------------------
*  Sweeps, one pair for each supply
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set numdgt = 8
@SWEEPS@
quit
.endc

.end
