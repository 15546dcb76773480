* ============================================================================
*  retention.spice   data retention transient at a lowered supply
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
*  Supplies and lines
* ----------------------------------------------------------------------------

@SOURCES@

* ----------------------------------------------------------------------------
*  Cell
* ----------------------------------------------------------------------------

XDUT  @PINS@  @CELL@

* ----------------------------------------------------------------------------
*  Transient
* ----------------------------------------------------------------------------

* Each data value is written at full supply, held at the lowered supply and
* read back once the supply is restored. The step is capped, because ngspice
* otherwise strides across a supply ramp and can land the cell on its
* metastable point, and the step count is capped too, so that a run that
* stalls halts and fails.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 8
stop after @STEPS@
tran @STEP@ @STOP@ 0 @STEP@
wrdata @OUTPUT@ v(q) v(qb) v(@SUPPLY@)
quit
.endc

.end
