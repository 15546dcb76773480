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
report come from the two commands of the target, run one after the other on
the tree of commit d57a664 on 2026-12-25, before the pending rows were
narrowed, with two workers each, pinned to two cores. ``make confirm-full``
was then run whole on the tree of commit b173507 with the narrowed pending
rows. It gave the same two tables to the last digit and passed its pending
check in 1316.0 s of wall time. The calibration was the one of the
last-bits test case, written by ``make calibrate`` on the tree of commit
ec34750 at the four calibrated lengths, and its predictions equal those
recorded in sizing/cm10t.toml.

The times of the first runs are given in the next table. The CPU time is that of
the tool and of every process it started, ngspice among them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Wall time (s)
     - CPU time (s)
   * - cm6t
     - 636.9
     - 616.3
   * - cm10t
     - 1015.3
     - 1261.5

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
     - -1.7% at sf_cold
     - -1.9% at sf_cold
     - -1.7% at sf_cold
     - -1.9% at sf_cold
   * - rsnm_mv
     - -6.1% at ss_cold
     - -10.6% at ff_cold
     - -3.1% at sf_cold
     - -2.3% at sf_cold
   * - drv_mv
     - +38.9% at fs_cold
     - +26.7% at fs_cold
     - +38.9% at fs_cold
     - +26.7% at fs_cold
   * - wti_ua
     - -15.8% at tt_cold
     - -18.1% at ff_cold
     - -6.5% at sf_hot
     - -5.7% at fs_cold

DRV at fs_cold is the only nominal miss of either cell. The predictions are
250 mV for cm6t and 190 mV for cm10t, against 180 mV and 150 mV in ngspice,
so the model places the retention limit above the simulated one at that
corner. Every other nominal figure agrees at every corner.

3 Figures under mismatch
------------------------

Each figure under mismatch was run at tt and at the corners of its target
in the cell's specification, over 200 samples of fixed seeds, with a nominal
run of the same testbench at the same corner. For cm10t these are RSNM at tt
and sf_hot, WTI at tt and sf_cold and HSNM at tt. The specification of cm6t
holds no target of RSNM or WTI under mismatch, so cm6t ran its three figures
at tt alone. The sample figure is the bench's own, the smaller lobe of the
butterfly or the weaker written side of the N-curve.

Three rows are compared for each figure and corner. The shift row holds the
mean of the samples less the nominal value from ngspice, against the
predicted mean less the predicted nominal. It agrees within the 99% sampling
half-width of a 200-sample mean of the predicted sigma, plus 20% of the
predicted shift. The sigma row holds the sample sigma against the predicted
sigma. It agrees within the 99% band of a 200-sample sigma for the predicted
kurtosis of the minimum, which is 0.857 to 1.146 of the prediction for RSNM
of cm10t at tt and 0.872 to 1.130 for a normal figure. The mc row holds the mean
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
     - -22.08
     - -25.29
     - -31.23 to -12.94
     - yes
   * - cm6t
     - tt
     - sigma_hsnm_mv
     - 25.97
     - 23.18
     - 22.53 to 29.47
     - yes
   * - cm6t
     - tt
     - mc_hsnm_mv
     - 627.51
     - 628.96
     - within 20%
     - yes
   * - cm6t
     - tt
     - shift_rsnm_mv
     - -28.81
     - -32.52
     - -39.00 to -18.62
     - yes
   * - cm6t
     - tt
     - sigma_rsnm_mv
     - 24.31
     - 24.58
     - 20.80 to 27.89
     - yes
   * - cm6t
     - tt
     - mc_rsnm_mv
     - 283.54
     - 270.53
     - within 20%
     - yes
   * - cm6t
     - tt
     - shift_wti_ua
     - -1.01
     - -1.38
     - -1.48 to -0.54
     - yes
   * - cm6t
     - tt
     - sigma_wti_ua
     - 1.48
     - 2.14
     - 1.28 to 1.67
     - no
   * - cm6t
     - tt
     - mc_wti_ua
     - 18.94
     - 18.80
     - within 20%
     - yes
   * - cm10t
     - tt
     - shift_hsnm_mv
     - -14.84
     - -16.56
     - -21.10 to -8.58
     - yes
   * - cm10t
     - tt
     - sigma_hsnm_mv
     - 18.07
     - 16.08
     - 15.69 to 20.50
     - yes
   * - cm10t
     - tt
     - mc_hsnm_mv
     - 645.11
     - 648.96
     - within 20%
     - yes
   * - cm10t
     - tt
     - shift_rsnm_mv
     - -18.44
     - -20.25
     - -25.03 to -11.86
     - yes
   * - cm10t
     - tt
     - sigma_rsnm_mv
     - 15.91
     - 15.45
     - 13.63 to 18.24
     - yes
   * - cm10t
     - tt
     - mc_rsnm_mv
     - 392.39
     - 385.48
     - within 20%
     - yes
   * - cm10t
     - tt
     - shift_wti_ua
     - -1.02
     - -1.19
     - -1.49 to -0.54
     - yes
   * - cm10t
     - tt
     - sigma_wti_ua
     - 1.48
     - 1.84
     - 1.29 to 1.68
     - no
   * - cm10t
     - tt
     - mc_wti_ua
     - 26.46
     - 27.97
     - within 20%
     - yes
   * - cm10t
     - sf_cold
     - shift_wti_ua
     - -0.92
     - -0.98
     - -1.34 to -0.49
     - yes
   * - cm10t
     - sf_cold
     - sigma_wti_ua
     - 1.34
     - 1.49
     - 1.17 to 1.52
     - yes
   * - cm10t
     - sf_cold
     - mc_wti_ua
     - 16.18
     - 15.43
     - within 20%
     - yes
   * - cm10t
     - sf_hot
     - shift_rsnm_mv
     - -17.82
     - -19.70
     - -24.50 to -11.15
     - yes
   * - cm10t
     - sf_hot
     - sigma_rsnm_mv
     - 17.08
     - 15.84
     - 14.73 to 19.48
     - yes
   * - cm10t
     - sf_hot
     - mc_rsnm_mv
     - 320.24
     - 325.18
     - within 20%
     - yes

The predicted shift and sigma of RSNM and HSNM agree at every corner of both
cells, and the shift of WTI agrees as well. The sigma of WTI at tt is the
only miss under mismatch. It is predicted at 1.48 uA for both cells, against
1.84 uA for cm10t and 2.14 uA for cm6t in ngspice. At tt the written sides
of cm10t spread by 2.14 and 2.38 uA in ngspice and those of cm6t by 2.37
and 2.65 uA, where the prediction for each side is 1.80 and 1.79 uA, so the
shortfall lies in the spread of each side and not in the combination of the
two. At sf_cold, the corner of the WTI target of cm10t, the sides spread by
1.76 and 1.91 uA against 1.62 uA predicted, and the sigma of the weaker side
agrees at 1.49 against 1.34 uA, near the top of its band.

4 Pending rows
--------------

Every miss stands in signoff/pending under its own key. These rows replace
the earlier rows of the skewed corners, which covered every figure at sf and
fs, and are listed in the next table. A row of mismatch samples gives its
error over each sample count at which it misses, since ``make confirm``
draws 40 samples and ``make confirm-full`` draws 200. Over the 40 samples of
``make confirm`` the sigma of WTI at tt is 2.45 uA for cm6t, which misses,
and 1.70 uA for cm10t, which lies in the wider band of that count, so only
the row of cm6t lists an error over 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Key
     - Listed error
   * - cutmargin:agreement:drv_mv/cm6t/fs_cold
     - +38.9%
   * - cutmargin:agreement:drv_mv/cm10t/fs_cold
     - +26.7%
   * - cutmargin:agreement:sigma_wti_ua/cm6t/tt
     - -31.0% over 200 samples, -39.7% over 40 samples
   * - cutmargin:agreement:sigma_wti_ua/cm10t/tt
     - -19.5% over 200 samples
