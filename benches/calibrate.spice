* ============================================================================
*  calibrate.spice   DC sweeps of single devices for the model fits
* ============================================================================

.lib @LIBRARY@ @PROCESS@
.temp @TEMP@

.param w_gate = @WIDTH@
.param l_gate = @LENGTH@

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------

* The drain sits at VD plus the gain of EDG times the gate voltage, so a gain
* of 1 with VD at 0 ties drain to gate. The NMOS body sits at VB, below the
* source for a raised source. The PMOS gets all three biases inverted, which
* gives its currents in source-referred magnitudes from the same sweep, and
* VIBP carries its body current.

VG    g    0    @VDD@
VD    d    dg   @VDD@
EDG   dg   0    g  0  0
VB    bn   0    0
EGP   gp   0    g  0  -1
EDP   dpx  0    d  0  -1
VIP   dpx  dp   0
EBP   bpx  0    bn 0  -1
VIBP  bpx  bp   0

* parameter echo
VWG   wg   0    {w_gate}
VLG   lg   0    {l_gate}

* ----------------------------------------------------------------------------
*  Devices
* ----------------------------------------------------------------------------

*     drain  gate  source  body  device                  width       length
XN1   d      g     0       bn    sky130_fd_pr__nfet_01v8  w={w_gate}  l={l_gate}
XP1   dp     gp    0       bp    sky130_fd_pr__pfet_01v8  w={w_gate}  l={l_gate}

* ----------------------------------------------------------------------------
*  Sweeps
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
@SWEEPS@
quit
.endc

.end
