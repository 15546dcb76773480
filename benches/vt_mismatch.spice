* ============================================================================
*  vt_mismatch.spice   threshold spread of single devices
* ============================================================================

.lib @LIBRARY@ tt_mm
.option seed=@SEED@

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------

.param polarity = @POLARITY@

VD    d  0  {@DRAIN@*polarity}
VG    g  0  {@GATE@*polarity}

* ----------------------------------------------------------------------------
*  Banks of devices
* ----------------------------------------------------------------------------

* The kit draws a new mismatch sample for every flattened instance, so each
* named instance is an independent device. The banks are written flat because
* ngspice expands nested subcircuits of the kit's devices in a time that grows
* with the square of their count.

*     drain  gate  source  body  device                   width   length
@INSTANCES@

* ----------------------------------------------------------------------------
*  Threshold of every instance
* ----------------------------------------------------------------------------

* The kit adds each mismatch draw to delvto, and BSIM4 carries delvto into its
* vth output, so vth at a low drain voltage gives the linear threshold of
* every draw. One show lists vth, w and l of all instances, where a lookup of
* each instance by name would cost a search of the whole circuit.

.control
op
show m : vth w l > @OUTPUT@
quit
.endc

.end
