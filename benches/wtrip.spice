* ============================================================================
*  wtrip.spice   bit-line write-trip testbench of a bit cell
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
*  Supplies and lines
* ----------------------------------------------------------------------------

@SOURCES@
VSWEPT  @SWEPT@  0  @VDD@

* ----------------------------------------------------------------------------
*  Cell holding Q = 1
* ----------------------------------------------------------------------------

XDUT  @PINS@  @CELL@
.nodeset v(q)=@VDD@ v(qb)=0

* ----------------------------------------------------------------------------
*  Sweep
* ----------------------------------------------------------------------------

* The sweep falls from VDD, and each point starts from the last solution, so
* the cell keeps Q = 1 until the bit line overpowers its pull-up.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 8
dc VSWEPT @VDD@ 0 -@STEP@
wrdata @OUTPUT@ v(@SWEPT@) v(q) v(qb)
quit
.endc

.end
