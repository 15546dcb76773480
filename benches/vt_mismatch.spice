* ============================================================================
*  vt_mismatch.spice   threshold spread of single devices
* ============================================================================

* Fill @DEVICE@ with nfet_01v8 or pfet_01v8 and @POLARITY@ with 1 or -1, for
* example with sed, and run each device type in its own ngspice process.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------

.param polarity = @POLARITY@

VD    d  0  {0.05*polarity}
VG    g  0  {0.90*polarity}

* ----------------------------------------------------------------------------
*  Banks of 200 devices
* ----------------------------------------------------------------------------

* The kit draws a new mismatch sample for every flattened instance, so the
* nested rows give 200 independent devices per bank.

.subckt row d g w=1 l=1
XC0   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC1   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC2   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC3   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC4   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC5   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC6   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC7   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC8   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
XC9   d  g  0  0  sky130_fd_pr__@DEVICE@  w={w}  l={l}
.ends

.subckt bank d g w=1 l=1
XR0   d  g  row  w={w}  l={l}
XR1   d  g  row  w={w}  l={l}
XR2   d  g  row  w={w}  l={l}
XR3   d  g  row  w={w}  l={l}
XR4   d  g  row  w={w}  l={l}
XR5   d  g  row  w={w}  l={l}
XR6   d  g  row  w={w}  l={l}
XR7   d  g  row  w={w}  l={l}
XR8   d  g  row  w={w}  l={l}
XR9   d  g  row  w={w}  l={l}
XR10  d  g  row  w={w}  l={l}
XR11  d  g  row  w={w}  l={l}
XR12  d  g  row  w={w}  l={l}
XR13  d  g  row  w={w}  l={l}
XR14  d  g  row  w={w}  l={l}
XR15  d  g  row  w={w}  l={l}
XR16  d  g  row  w={w}  l={l}
XR17  d  g  row  w={w}  l={l}
XR18  d  g  row  w={w}  l={l}
XR19  d  g  row  w={w}  l={l}
.ends

*     drain  gate  subcircuit  width   length
XB0   d      g     bank        w=0.42  l=0.15
XB1   d      g     bank        w=0.84  l=0.15
XB2   d      g     bank        w=1.26  l=0.15
XB3   d      g     bank        w=0.42  l=0.30

* ----------------------------------------------------------------------------
*  Threshold and fit
* ----------------------------------------------------------------------------

.control
set device = @DEVICE@
set nobreak
set numdgt = 4

* Widen the print line so that the six result columns share one row.
set width  = 160

op

* The kit adds each mismatch draw to delvto, and BSIM4 carries delvto into its
* vth output, so vth at VDS = 50 mV gives the linear threshold of every draw.

let bank_count   = 4
let gate_width   = vector(bank_count)
let gate_length  = vector(bank_count)
let mean_vt      = vector(bank_count)
let sigma_vt     = vector(bank_count)

* threshold of every instance
let bank = 0
while bank < bank_count
  let vt  = vector(200)
  let row = 0
  while row < 20
    let column = 0
    while column < 10
      let vt[10*row+column] = @m.xb{$&bank}.xr{$&row}.xc{$&column}.msky130_fd_pr__{$device}[vth]
      let column = column + 1
    end
    let row = row + 1
  end
  let gate_width[bank]  = 1e6 * @m.xb{$&bank}.xr0.xc0.msky130_fd_pr__{$device}[w]
  let gate_length[bank] = 1e6 * @m.xb{$&bank}.xr0.xc0.msky130_fd_pr__{$device}[l]
  let mean_vt[bank]     = 1e3 * mean(vt)
  let sigma_vt[bank]    = 1e3 * stddev(vt)
  print vt > vt_bank{$&bank}.txt
  let bank = bank + 1
end

* least-squares A_VT
let area      = gate_width * gate_length
let a_vt      = sigma_vt * sqrt(area)
let a_vt_fit  = mean(sigma_vt / sqrt(area)) / mean(1 / area)
let fit_ratio = a_vt / a_vt_fit

* table in um, mV and mV.um
print gate_width gate_length mean_vt sigma_vt a_vt fit_ratio
print a_vt_fit
quit
.endc

.end
