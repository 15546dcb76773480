.. ============================================================================
..  confirm.rst   predictions of both cells at every corner
.. ============================================================================

Full confirm of cm6t and cm10t
==============================

1 Runs
------

The sizer's predictions of both cells were compared with ngspice on their
schematic netlists at every corner of the specification, outside CI, with
``make confirm-full``, which runs ``cutmargin confirm cm6t --samples 200
--pending signoff/pending`` and the same for cm10t. The tables of this
report come from one run of the whole target on the tree of commit c51badf
on 2026-12-26, on all eight cores of the machine with nothing else
running. It passed its pending check in 290.2 s of wall time. No wall or
CPU time was taken for each cell on its own.

The reference cell cm6t is sized to the targets of cm10t and takes the
sizes of the six devices it shares with cm10t. These are NL and NR at
0.60/0.15, AL and AR at 0.42/0.40 and PL and PR at 0.42/0.15. The
calibration was written by ``make calibrate`` at the four calibrated
lengths, the same fit as the last-bits test case, and its nominal
predictions at the worst corners equal those recorded in sizing/cm6t.toml
and sizing/cm10t.toml.

2 Nominal figures
-----------------

The nominal figures of each cell were run at all eleven corners. The next
table gives the largest error of each figure over the eleven corners, and
over the four skewed corners alone, with the corner where it arises. A
nominal figure agrees when the prediction lies within 20% of ngspice.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - cm6t, all corners
     - cm10t, all corners
     - cm6t, sf and fs
     - cm10t, sf and fs
   * - hsnm_mv
     - -1.9% at sf_cold
     - -1.9% at sf_cold
     - -1.9% at sf_cold
     - -1.9% at sf_cold
   * - rsnm_mv
     - -9.9% at ff_cold
     - -9.9% at ff_cold
     - -2.3% at sf_cold
     - -2.3% at sf_cold
   * - drv_mv
     - +38.9% at fs_cold
     - +26.7% at fs_cold
     - +38.9% at fs_cold
     - +26.7% at fs_cold
   * - wti_ua
     - -21.7% at ff_cold
     - -17.5% at ff_cold
     - -5.9% at fs_cold
     - -5.5% at fs_cold

The predicted HSNM and RSNM of the two cells are equal at every corner,
since cm6t takes the sizes of the six devices it shares with cm10t.

DRV at fs_cold misses for both cells. The predictions are 250 mV for cm6t
and 190 mV for cm10t, against 180 mV and 150 mV in ngspice, so the model
places the retention limit above the simulated one at that corner.

WTI at ff_cold misses for cm6t. The prediction is 30.03 uA against
38.36 uA in ngspice, below the simulated current and so on the safe side
of a minimum. The same figure of cm10t agrees at 31.89 against 38.63 uA.
The WTI errors of both cells are largest at ff_cold and tt_cold, where the
prediction lies below ngspice. The worst predicted WTI of both cells lies
at sf_cold, where the prediction agrees within 2.0% for cm6t and 1.2% for
cm10t. Every other nominal figure agrees at every corner.

3 Figures under mismatch
------------------------

Each figure under mismatch was run at tt and at the corners of its target
in the cell's specification, over 200 samples of fixed seeds, with a nominal
run of the same testbench at the same corner. The specifications of the two
cells hold the same targets, so both cells ran RSNM at tt and sf_hot, WTI
at tt and sf_cold and HSNM at tt. The samples run in banks of 50 cell
instances a deck, and one ngspice reset draws the mismatch of all 50. The
sample figure is the bench's own, the smaller lobe of the butterfly or the
weaker written side of the N-curve.

Three rows are compared for each figure and corner. The shift row holds the
mean of the samples less the nominal value from ngspice, against the
predicted mean less the predicted nominal. It agrees within the 99% sampling
half-width of a 200-sample mean of the predicted sigma, plus 20% of the
predicted shift. The sigma row holds the sample sigma against the predicted
sigma. It agrees within the 99% band of a 200-sample sigma for the predicted
kurtosis of the minimum, which is 0.857 to 1.146 of the prediction for RSNM
at tt and 0.872 to 1.130 for a normal figure. The mc row holds the mean
minus 3 sigma, which agrees within 20%. The predictions come from the sizer's
spread model, each lobe or written side a normal part and the two combined
as the minimum of two correlated normal figures. The next table gives every
row of both runs, in mV for the margins and in uA for WTI, with the band of
simulated values that agrees.

.. list-table::
   :header-rows: 1
   :widths: 10 11 18 13 13 21 14

   * - Cell
     - Corner
     - Figure
     - Predicted
     - Simulated
     - Band
     - Agrees
   * - cm6t
     - tt
     - shift_hsnm_mv
     - -14.84
     - -15.34
     - -21.10 to -8.58
     - yes
   * - cm6t
     - tt
     - sigma_hsnm_mv
     - 18.07
     - 15.10
     - 15.69 to 20.50
     - no
   * - cm6t
     - tt
     - mc_hsnm_mv
     - 645.11
     - 653.12
     - within 20%
     - yes
   * - cm6t
     - tt
     - shift_rsnm_mv
     - -18.44
     - -21.34
     - -25.03 to -11.86
     - yes
   * - cm6t
     - tt
     - sigma_rsnm_mv
     - 15.91
     - 16.49
     - 13.63 to 18.24
     - yes
   * - cm6t
     - tt
     - mc_rsnm_mv
     - 392.39
     - 381.27
     - within 20%
     - yes
   * - cm6t
     - tt
     - shift_wti_ua
     - -0.88
     - -1.24
     - -1.29 to -0.47
     - yes
   * - cm6t
     - tt
     - sigma_wti_ua
     - 1.28
     - 1.58
     - 1.12 to 1.46
     - no
   * - cm6t
     - tt
     - mc_wti_ua
     - 26.07
     - 28.01
     - within 20%
     - yes
   * - cm6t
     - sf_cold
     - shift_wti_ua
     - -0.82
     - -1.00
     - -1.20 to -0.44
     - yes
   * - cm6t
     - sf_cold
     - sigma_wti_ua
     - 1.20
     - 1.28
     - 1.04 to 1.36
     - yes
   * - cm6t
     - sf_cold
     - mc_wti_ua
     - 16.10
     - 16.10
     - within 20%
     - yes
   * - cm6t
     - sf_hot
     - shift_rsnm_mv
     - -17.82
     - -20.34
     - -24.50 to -11.15
     - yes
   * - cm6t
     - sf_hot
     - sigma_rsnm_mv
     - 17.08
     - 16.62
     - 14.73 to 19.48
     - yes
   * - cm6t
     - sf_hot
     - mc_rsnm_mv
     - 320.24
     - 322.21
     - within 20%
     - yes
   * - cm10t
     - tt
     - shift_hsnm_mv
     - -14.84
     - -16.84
     - -21.10 to -8.58
     - yes
   * - cm10t
     - tt
     - sigma_hsnm_mv
     - 18.07
     - 15.99
     - 15.69 to 20.50
     - yes
   * - cm10t
     - tt
     - mc_hsnm_mv
     - 645.11
     - 648.93
     - within 20%
     - yes
   * - cm10t
     - tt
     - shift_rsnm_mv
     - -18.44
     - -21.77
     - -25.03 to -11.86
     - yes
   * - cm10t
     - tt
     - sigma_rsnm_mv
     - 15.91
     - 15.63
     - 13.63 to 18.24
     - yes
   * - cm10t
     - tt
     - mc_rsnm_mv
     - 392.39
     - 383.41
     - within 20%
     - yes
   * - cm10t
     - tt
     - shift_wti_ua
     - -1.02
     - -1.16
     - -1.49 to -0.54
     - yes
   * - cm10t
     - tt
     - sigma_wti_ua
     - 1.48
     - 1.78
     - 1.29 to 1.68
     - no
   * - cm10t
     - tt
     - mc_wti_ua
     - 26.46
     - 28.19
     - within 20%
     - yes
   * - cm10t
     - sf_cold
     - shift_wti_ua
     - -0.92
     - -0.93
     - -1.34 to -0.49
     - yes
   * - cm10t
     - sf_cold
     - sigma_wti_ua
     - 1.34
     - 1.44
     - 1.17 to 1.52
     - yes
   * - cm10t
     - sf_cold
     - mc_wti_ua
     - 16.18
     - 15.64
     - within 20%
     - yes
   * - cm10t
     - sf_hot
     - shift_rsnm_mv
     - -17.82
     - -21.04
     - -24.50 to -11.15
     - yes
   * - cm10t
     - sf_hot
     - sigma_rsnm_mv
     - 17.08
     - 15.87
     - 14.73 to 19.48
     - yes
   * - cm10t
     - sf_hot
     - mc_rsnm_mv
     - 320.24
     - 323.73
     - within 20%
     - yes

The predicted shift agrees for every figure at every corner of both cells,
and the mean minus 3 sigma agrees in every row. Every simulated shift lies
below its prediction. The largest shift error, +29.0% for WTI of cm6t at
tt, still lies inside its band of -1.29 to -0.47 uA. The sigma of RSNM
agrees at tt and sf_hot for both cells.

The sigma of WTI at tt misses for both cells. It is predicted at 1.28 uA
for cm6t and 1.48 uA for cm10t, against 1.58 uA and 1.78 uA in ngspice,
each above the top of its band. The tables of this run give the sigma of
the weaker side alone, so they do not show whether the shortfall lies in
the spread of each written side or in the combination of the two. At
sf_cold, the other corner of the wti_mc_ua target of both cells, the sigma
agrees at 1.28 against 1.20 uA for cm6t and 1.44 against 1.34 uA for
cm10t.

The sigma of HSNM of cm6t at tt misses on the other side. It is predicted
at 18.07 mV for both cells, and the samples of cm6t give 15.10 mV, below
its band of 15.69 to 20.50 mV, while those of cm10t give 15.99 mV, inside
it. The prediction lies above both, so the predicted mean minus 3 sigma of
645.11 mV lies below the 653.12 mV of cm6t and the 648.93 mV of cm10t, on
the safe side of the floor of hsnm_mc_mv.

4 Pending rows
--------------

Every miss stands in signoff/pending under its own key, and the rows are
listed in the next table. A row of mismatch samples gives its error over
each sample count at which it misses, since ``make confirm`` draws 40
samples and ``make confirm-full`` draws 200. ``make confirm`` ran on the
same tree and passed its pending check. Over its 40 samples the sigma of
WTI at tt is 1.40 uA for cm6t and 1.86 uA for cm10t, and the sigma of HSNM
of cm6t at tt is 14.06 mV. Each lies in the wider band of that count, so
no row lists an error over 40 samples. ``make confirm`` runs its nominal
figures at tt, ss_hot and ff_hot only, so the rows of fs_cold and ff_cold
are held by ``make confirm-full`` alone.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Key
     - Listed error
   * - cutmargin:agreement:drv_mv/cm6t/fs_cold
     - +38.9%
   * - cutmargin:agreement:drv_mv/cm10t/fs_cold
     - +26.7%
   * - cutmargin:agreement:wti_ua/cm6t/ff_cold
     - -21.7%
   * - cutmargin:agreement:sigma_hsnm_mv/cm6t/tt
     - +19.7% over 200 samples
   * - cutmargin:agreement:sigma_wti_ua/cm6t/tt
     - -18.7% over 200 samples
   * - cutmargin:agreement:sigma_wti_ua/cm10t/tt
     - -16.6% over 200 samples
