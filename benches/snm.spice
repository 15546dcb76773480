* ============================================================================
*  snm.spice   butterfly testbench of a bit cell
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
*  Supplies and lines
* ----------------------------------------------------------------------------

@SOURCES@

* ----------------------------------------------------------------------------
*  Cell and forcing sources
* ----------------------------------------------------------------------------

XDUT  @PINS@  @CELL@

* The released node keeps its source behind 1 Tohm, which draws under 2 pA
* from an inverter output that carries microamperes.
VFQ   forceq   0  0
VFQB  forceqb  0  0
RFQ   forceq   q   1
RFQB  forceqb  qb  1e12

* ----------------------------------------------------------------------------
*  Sweeps
* ----------------------------------------------------------------------------

* The forward sweep is run again last; a different curve would show that the
* mismatch sample changed between sweeps.

.control
set wr_singlescale
set wr_vecnames
set numdgt = 8
dc VFQ 0 @VDD@ @STEP@
wrdata @FORWARD@ v(q) v(qb)
alter RFQ  1e12
alter RFQB 1
dc VFQB 0 @VDD@ @STEP@
wrdata @REVERSE@ v(qb) v(q)
alter RFQ  1
alter RFQB 1e12
dc VFQ 0 @VDD@ @STEP@
wrdata @REPEAT@ v(q) v(qb)
quit
.endc

.end
