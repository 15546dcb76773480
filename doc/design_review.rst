.. ============================================================================
..  design_review.rst   findings of the plan's design reviews
.. ============================================================================

Design review
=============

1 Findings
----------

The table below holds the ten findings of the plan's design review (R1 to
R10), the cases of the second review of the plan (S1 onward), the faults
found while building the benches (B1 onward) and the cases of the review of
the measurement code and its tests (M1 to M9), in which small changes were
planted in a copy of the product and ``make test`` was run on each, and the
causes of the sizer's prediction misses (A1 onward), and the checks that
failed on a second kind of machine (C1 onward). Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. A cover that does not exist yet is marked as not built, and its
item stands in signoff/pending.

Rows G1 onward hold the test gaps and silent inputs that a second audit of
the measurement code found. It planted small changes in scratch copies of
main one at a time, and these are the changes that passed every test run
against them, and the garbled inputs that gave a figure instead of failing.
Each planted change of G1 to G9 was applied again to a copy of the fixed
tree, and the test named in its row failed on it.

Rows C1 onward hold the checks that failed when CI ran on a second kind of
x86 machine. Rows I1 onward hold the interrupted commands and bad inputs of
a first-use trial. Rows R15 to R19 hold the findings of the third design
round, on sizing under mismatch at the skewed corners. Rows L1 onward hold
the cases met while adding the read-current and leakage benches, and rows
P1 onward the findings of sizing the reference cell cm6t to the targets
of cm10t. Rows K1 onward hold the cases of mismatch runs in banks of many
cell instances in one deck, and rows H1 onward the findings of the
importance-sampling yield of RSNM and WTI. Rows T1 onward hold the findings
of the confirmation of the mismatch predictions at the skewed corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the write column select lost, a row half-selected cell whose bit
       lines stay at VDD only sees a read through the write stack, keeps an
       SNM of 349 mV or more and never flips, so the fault cannot fail the
       halfselect row.
     - high
     - The halfsel bench also drives the bit lines of row half-selected
       columns to the complement of the stored data, and a second fault
       ties the row select to the column select.
     - The halfsel bench (xschem/tb/cm10t_halfsel.sch) at every corner, and
       the faults lost_column_select and lost_row_select of ``signoff run``.
       In ``signoff sim`` of the lost column select fault the first cases to
       fail are the two with the row half-selected bit lines driven to the
       complement, and the fault gives 9 disturbed cells at every corner.
       The lost row select fault gives 15.
   * - R2
     - A device model with no weak-inversion current predicts a DRV of 0.45
       to 1.1 V against 0.22 to 0.30 V in ngspice.
     - high
     - The calibrated model is EKV-style, fitted from 0 V.
     - test_calibrate.py holds every size of both types within 5% at
       VGS = VDS = VDD and 20% at 0.3 V, at tt, ss_hot and ff_cold. The
       DRV comparison of ``cutmargin confirm`` agrees within 20% at every
       corner but fs_cold, where its rows stand in signoff/pending.
   * - R3
     - The bare Pelgrom coefficient understates the NMOS sigma(Vt) by 2.6
       to 4.1 times, because the kit scales it by a geometry factor.
     - high
     - sigma(Vt) is calibrated from 200 instances of each device type and
       size at the mismatch corner.
     - ``cutmargin calibrate-mismatch`` and test_calibrate.py, which hold
       each size's sigma within the 99% band of the kit's own sigma. See
       also S1.
   * - R4
     - ngspice draws new mismatch at every reset, so a sample split over
       several sweeps mixes cells.
     - medium
     - Each mismatch sample runs in its own ngspice process. The hsnm and
       rsnm benches change their forcing resistors with alter, never reset,
       and run the first sweep again at the end. A difference over 1 uV
       fails the run.
     - The repeated sweep in every hsnm and rsnm run, and
       test_bench.py::test_same_sweep_limit. The runner test over two
       worker splits is not built.
   * - R5
     - cm6t has no WWL or WCS, so a bench pinned to cm10t cannot drive it.
     - medium
     - Benches take their line levels from the cell description.
     - The benches read the cell description
       (test_bench.py::test_hold_levels, test_read_levels), and
       ``cutmargin confirm cm6t`` runs the hsnm, rsnm, ncurve and drv
       benches on cm6t.
   * - R6
     - A passive one-port has no N-curve to check the WTI measurement
       against.
     - medium
     - A behavioural cubic current source with WTV and WTI in closed form.
     - test_ncurve.py runs the ncurve bench deck on a one-node cell whose
       current is k (V - a)(V - b)(V - c), forced by the bench's own
       source, and compares WTV, WTI and SINM with the closed form. A
       reversed cubic and a one-root curve must fail.
   * - R7
     - A skipped alterparam repeats the previous sweep and ngspice still
       exits 0.
     - medium
     - A run fails on any log line with "error", "skipped" or "not found",
       and every output file is removed before the run and must exist
       after it.
     - test_spice.py and test_calibrate.py with a misspelt parameter and
       an aborted sweep. Calibration also compares the printed W, L and
       bias of every sweep with the request, and test_calibrate.py fails a
       device that ignores its width.
   * - R8
     - The 20% agreement of predictions with ngspice was never gated.
     - high
     - CI runs the short form of confirm, and misses stand under
       cutmargin:agreement:FIGURE/CELL/CORNER.
     - ``make confirm`` in CI runs HSNM, RSNM, DRV and WTI of both cells at
       tt, ss_hot and ff_hot and fails when a miss has no row or a row has
       no miss (test_confirm.py). The other corners and the sigma
       comparison are not built.
   * - R9
     - The extracted 16x16 array cannot run its pattern transient at three
       corners inside the CI budget.
     - medium
     - The pattern row runs on the trimmed 16x4 array in CI, and the full
       array runs outside CI (``make pattern16``). The extracted 16x4 array
       loads in 9 to 10 s and the 16x16 in 132 to 138 s, at 3.6 and
       31.7 ms per timepoint of a quiet transient. The pattern testbench
       solves with KLU and caps the step at 200 ps, which brings the 16x4
       run to about 2 minutes of one core per corner.
     - The pattern row at tt, ss_hot and ff_cold in every ``signoff run``,
       and doc/reports/pattern16.rst for the full array.
   * - R10
     - The sigma of 40 samples has a 95% band of 0.78 to 1.22, so it
       cannot be held to 20%.
     - medium
     - Sigma is compared on 200 samples, or within the band of the sample
       count.
     - Not built.
   * - S1
     - One A_VT per device type cannot fit the NMOS threshold spread. In
       the mismatch table of ``cutmargin calibrate-mismatch`` (tt_mm, seed
       1, 200 instances per size) sigma(Vt) of nfet_01v8 is 58.9 mV at
       0.42/0.15, 23.3 mV at 0.84/0.15 and 16.3 mV at 1.26/0.15, so sigma
       times sqrt(W L) runs from 5.4 to 14.8 mV.um over the fourteen sizes.
       The best single A_VT (9.9 mV.um) leaves NMOS sizes outside the 99%
       band of 0.87 to 1.13. pfet_01v8 fits one A_VT of 6.0 mV.um.
     - high
     - The mismatch calibration keeps sigma(Vt) as a table over the
       calibrated W and L of each device type, and the sizer interpolates in
       it. Each size is compared with the kit's own sigma, 0.42/0.15 and
       0.84/0.15 among them.
     - test_calibrate.py: every size within the 99% band of the kit's
       sigma for two seeds, and a single A_VT shown to miss NMOS sizes.
   * - B1
     - A symmetric cell keeps both values in the retention transient even
       below its DRV, because nothing pushes it off its symmetric path, so
       the retention run alone cannot catch a DRV reported too low.
     - medium
     - The comparison runs on a lopsided cm10t (PR three times wider, NR
       half as wide) at ss and 125 C, whose states differ. There the
       transient keeps both values at the reported DRV and must lose one
       20 mV below it.
     - test_drv.py::test_drv_agrees_with_retention. The drv bench itself
       fails on any value lost at its DRV.
   * - B2
     - In a retention run of the lopsided cell of B1 at tt, held at 240 mV
       for 1 ms with 10 ns supply ramps and no step cap, ngspice stepped
       across the restoring ramp and left the cell on its metastable point
       (Q 0.78 V, QB 0.92 V) at full supply, which reads as lost data.
     - medium
     - The retention deck caps the time step at 20 ns and ramps the supply
       over 1 us.
     - The retention run of every drv bench, which would fail on a cell
       left on its metastable point.
   * - B3
     - The sizer's cm10t (NL and NR 0.52/0.15, AL and AR 0.42/0.25, the
       rest 0.42/0.15) made the specification's weak pull-down fault of a
       cell ratio of 1, NL and NR at 0.42/0.25, give 252.2 mV at ff_hot in
       ``signoff sim`` of the rsnm bench, which does not fail rsnm_worst,
       so the start sizes first stayed in sizing/cm10t.toml.
     - medium
     - sizing/cm10t.toml is now the sizer's output, and CI holds it equal
       to ``cutmargin size cm10t``. With the device law of A1 onward the
       sizer gives NL and NR 0.42/0.15, AL and AR 0.42/0.25 and the rest
       0.42/0.15. At these sizes ``signoff run signoff/cm10t.toml`` meets
       every row after extraction: HSNM 674.63 mV at tt_hot, RSNM
       298.56 mV at ff_hot, mean minus 3 sigma 613.07 mV, WTI 20.887 uA at
       ss_cold, DRV 320 mV at ss_hot, no disturbed cell and no pattern
       error, write delay 262.9 ps at ss_hot, drift 11.754% at ff_hot and
       9.9456 um2. The fault is redefined, as R11 gives.
     - ``make sizes`` in CI and every row of ``signoff run``.
   * - R11
     - At the sizer's first sizes (NL and NR 0.52/0.15) a cell ratio of 1
       leaves RSNM at 252.2 mV at ff_hot, so the weak pull-down fault of
       that ratio is not caught.
     - medium
     - The fault changes the pull-down alone, to 0.42/0.30 against the
       read access at 0.42/0.25, a cell ratio of 0.83, the slip of a
       pull-down entered at the access width and given the next length up.
       The fault sets the pull-down's size outright, so after extraction
       it gives 235.89 mV at ff_hot and fails rsnm_worst at the first
       sizes and at the present ones alike.
     - The weak_pulldown fault of every ``signoff run``.
   * - M1
     - The predicted sigma(HSNM) could be doubled, and the sizer's mean
       minus 3 sigma turned into the larger lobe less 1.5 sigma, and every
       test still passed, since the only bound on sigma was twice the step.
     - high
     - The lobe sigmas of the sensitivity sum are compared with a Monte
       Carlo of the model itself, 200 cells whose thresholds are drawn from
       the sigma table, and the sizer's statistic is computed by hand on
       cells lopsided each way.
     - test_equations.py::test_sigma_agrees_with_monte_carlo_of_the_model
       (hold and read, within the 99% band of 200 samples) and
       test_mismatch_statistic_is_least_lobe_less_three_sigma.
   * - M2
     - The predicted WTI had no second calculation, so a multiple of the
       predicted SINM passed in its place.
     - high
     - The same device law is written as behavioural sources in an ngspice
       netlist of cm10t, and the ncurve and snm benches run on it. The
       model's WTI, SINM, WTV, SVNM and both lobes must agree with that
       simulation.
     - test_equations.py::test_write_current_matches_ngspice_of_model_devices
       (2% on the currents, on cells lopsided each way, through the
       sizer's own figure too) and
       test_butterfly_matches_ngspice_of_model_devices.
   * - M3
     - A pending agreement row accepted a miss of any size, such as -65.6%
       under a row listed at -26.5%.
     - medium
     - A row gives the error it was listed at, as (-26.5%) in its reason,
       and confirm fails when the miss moves by more than one percentage
       point or changes sign, or when the row gives no error.
     - test_confirm.py, with misses 0.99 and 1.01 points either side of the
       row, a miss of the other sign and a row without an error.
   * - M4
     - calibrate writes every corner file before it raises its fit error,
       and the sizer, predict and confirm loaded a corner whose checks were
       +60% and -90% off.
     - high
     - A corner file is refused, naming the file, unless every fitted size
       has a recorded check within 5% at VDD and 20% at 0.3 V. The test
       fixture no longer swallows the fit error.
     - test_model.py, with errors just inside and just past each limit in
       both signs, a missing check row, a garbled row and a file without
       checks. test_calibrate.py fits tt, ss_hot and ff_cold and fails on
       any miss.
   * - M5
     - The drv bench's own retention check was never seen to fail, so a
       retention run at VDD instead of at the DRV passed.
     - medium
     - A case in which the scan reports 40 mV below the lowest bistable
       supply of the lopsided cell of B1, which must end the bench with a
       retention loss and a non-zero exit.
     - test_drv.py::test_retention_loss_at_reported_drv_fails_the_bench.
   * - M6
     - Printing the larger lobe as hsnm_mv, or WTV as svnm_mv, passed every
       test, because the butterfly bench ran only the symmetric cell and
       the cubic bench test did not read svnm_mv.
     - medium
     - Bench tests on cells lopsided each way assert every printed figure,
       and the cubic bench test asserts all four N-curve figures.
     - test_bench.py::test_lopsided_bench_prints_the_smaller_lobe_in_both_orders,
       test_ncurve.py::test_bench_on_cubic.
   * - M7
     - The sizer's worst-corner pick could swap least and greatest, since
       every sizer test used one corner.
     - medium
     - Two corners with unequal values in both orders, for a floor and for
       a ceiling.
     - test_sizer.py::test_worst_of_a_floor_is_the_least and
       test_worst_of_a_ceiling_is_the_greatest.
   * - M8
     - No simulation was bounded, so a run that stopped converging could
       hang a bench, confirm or CI. Found by reasoning, then shown with
       decks whose operating point or transient cannot converge, which
       ngspice left with exit 0.
     - high
     - Every session sets its iteration limits, every transient of the
       benches carries a step ceiling (``stop after``), and a log line of a
       failed, aborted, interrupted or stalled run, or any warning, fails
       the run. A wall-clock guard of 30 minutes stands behind these as a
       safety net and fails the run on expiry.
     - test_spice.py, with an operating point without solution, a
       chattering transient, a transient just inside and one past its step
       ceiling, and the clock guard at 2 s.
   * - M9
     - The rise limit of a falling curve could be raised from 1% to 50%
       of the swing, and the butterfly gap and N-curve current tolerances
       had no boundary cases.
     - medium
     - Cases just inside and just past each limit, and the three-point
       butterfly asserts its closed-form square (0.16 / 2.2 V).
     - test_butterfly.py (rise of 0.99% and 1.01%, gaps of 1.1 and 0.9
       nV), test_ncurve.py (lobes of 1.1 pA and 0.9 pA),
       test_sizer.py::test_predict_prints_three_corners against the
       predictor.
   * - B4
     - The tile starts from its metastable point, with Q and QB of every
       cell near 0.79 V, so a cell not yet written has no data, and a
       half-select margin taken over it would read 0 mV.
     - low
     - The schedule first writes each cell once. Cells of unknown data are
       neither counted as disturbed nor taken into hs_min_mv.
     - test_halfsel.py::test_cell_of_unknown_data_is_not_judged.
   * - B5
     - The write delay has no second calculation. At tt the extracted cell
       gives 187.2 ps for a 1 and 180.1 ps for a 0 (``signoff sim
       signoff/cm10t.toml wdelay --corner tt``).
     - low
     - Hand calculation from ngspice operating points of single kit devices
       at tt. Q and QB each carry about 3.0 fF: 1.3 fF of wiring in the
       extracted netlist, 1.0 fF of gate (cgg of NL and PL, 0.64 and
       0.38 fF), 0.5 fF of junction and 0.2 fF of Miller coupling to the
       other node. QB falls to the trip point with the write stack's
       216 uA less PL's 61 uA, which takes 3.0 fF x 0.9 V / 155 uA = 17 ps.
       Q then rises to 90% of VDD with PR's 50 uA on average and about
       5 uA through its own stack, 3.0 fF x 1.62 V / 55 uA = 88 ps. With
       about 30 ps for WWL to rise from half supply until the stack is
       fully on, the estimate is 135 ps, 0.72 of the simulated delay.
     - This row. The figures agree within the factor of 2 that the
       comparison allows.
   * - B6
     - The drift bench sets its temperatures in the ngspice session, where
       the hsnm bench takes the corner's temperature from signoff's
       header, so the two could differ.
     - low
     - The drift bench is compared with the hsnm bench run at -40 C and at
       125 C. At tt the extracted cell gives 726.93 and 668.02 mV in both,
       and a drift of 8.104%.
     - test_drift.py::test_drift_matches_hold_bench_at_both_ends (within
       0.1 percentage point), and the analysis temperatures that the bench
       checks in its log.
   * - R12
     - In the 16x4 array an interleaved word of stride 4 fills a whole row,
       so no write would half-select a column.
     - medium
     - Each column of a 16x4 row holds a bit of a different word, so every
       write selects one column and half-selects the other three, whose
       drivers stay on and drive the complement of the data their cells
       hold. The bench counts the half-selected cell-writes and fails at
       zero.
     - The pattern bench prints halfselected = 768;
       test_pattern_bench.py::test_pattern_without_half_select_fails_the_post.
   * - B7
     - In the first pattern run the read after a run of writes kept the
       precharge on for 0.3 ns only, and at ss_hot the first row read back
       with its bit lines still 0.3 V apart, 6 bits wrong and a least split
       of -75.9 mV.
     - medium
     - The bench periphery was at fault, not the cell. A read now keeps the
       precharge on for its first 0.6 ns, and the precharge devices are
       2.0 um wide with a 1.0 um equaliser. The pattern row then passes at
       tt, ss_hot and ff_cold with least splits of 400.9, 202.1 and
       640.1 mV.
     - The pattern row of ``signoff run`` at ss_hot.
   * - B8
     - The read split has no second calculation.
     - low
     - Hand calculation at tt. The read path of AL and NR carries 144 uA
       with BL at VDD (ngspice operating point of the two kit devices).
       BL0 of the extracted 16x4 array carries 16.6 fF of wiring and
       4.64 um2 of junction, about 4.6 fF, and the bench periphery adds
       about 3 fF, so about 24 fF in all. WL rises from half supply to
       90% in 44 ps, during which the read current averages about half, so
       the 142 ps between WL at half supply and the sense instant count as
       about 120 ps of full current. The estimate is 144 uA x 120 ps /
       24 fF = 0.72 V. The run gives a median of 515 mV and a least of
       401 mV, 0.72 and 0.56 of the estimate.
     - This row. Both agree within the factor of 2 that the comparison
       allows.
   * - B9
     - At the sizer's sizes the full array's pattern run read 420 bits
       wrong at ss_cold, with a least split of 41.8 mV. The bench drove each
       word line of the 16-column array with the driver of the 16x4 array,
       so at ss_cold the word line passed half supply 246 ps after its
       stimulus and only 54 ps before the sense instant.
     - medium
     - The bench periphery was at fault, not the cell. The pattern
       testbench repeats the row driver once for every four columns, so
       that the full array's word lines rise as fast as the 16x4 array's.
     - doc/reports/pattern16.rst, ``make pattern16`` at every corner.
   * - B10
     - The four passive crossings of the crossing study, res and cap low
       and high against ss_hot and against ff_cold, gave the same figures
       in pairs at every bench. The PDK's res and cap corners select the
       models of its resistor and capacitor devices, which the cells do
       not use, and the extraction carries the wiring as fixed
       capacitors, so these crossings do not move the parasitics.
     - low
     - None in the design. The four crossings test only the transistor
       corner, supply and temperature, and the report says so. The wiring
       enters every bench at its extracted value.
     - Section 3 of the report Crossing study of cm10t, which compares
       each pair of passive crossings.
   * - B11
     - Under mismatch the read margin fails at sf_hot. Of 1,000 samples of
       the extracted cell, 862 give an RSNM under 250 mV, with a mean of
       222.57 mV and a sigma of 26.52 mV, while the nominal cell passes
       there by 5 mV. sf_hot is no corner of the specification, and its
       RSNM row is a nominal figure, so the sign-off passes.
     - high
     - specs/cm10t.toml holds a read-margin target under mismatch at tt
       and sf_hot, and the sizer widened the pull-downs to 0.60/0.15 and
       lengthened the read access to 0.42/0.40 (rows R15 to R19). The
       study run again at these sizes gives no sample of 1,000 under
       250 mV, with a mean of 373.42 mV and a sigma of 16.77 mV, and
       importance sampling puts the limit at 5.52 sigma.
     - The RSNM study and the importance-sampling section of the report
       Mismatch yield of cm10t, ``make yield`` and ``make yield-is``.
   * - B12
     - The 200-sample DRV yield at ss_hot failed on every sample. The
       runner dealt the samples into one session a worker, 100 each on two
       workers, and each session reached the wall limit of one ngspice run
       after about 75 samples.
     - medium
     - The runner caps a session at 25 jobs and deals a longer batch into
       more sessions, so that a session's length is set by its count.
     - test_split_caps_the_jobs_of_a_session, and the DRV study of the
       report Mismatch yield of cm10t.
   * - B13
     - A mismatch sample whose DRV lay above the scan window, which is
       set around the nominal DRV, was counted as a failed run, and the
       window cut the upper tail of the DRV spread.
     - medium
     - The yield command runs such samples again with the scan over the
       whole supply range. ``cutmargin characterise`` still counts them as
       failed, which gave one failed sample of 40 at four corners of cm6t.
     - test_window_edges_pick_scans_that_ended_at_an_edge, and the DRV
       study of the report Mismatch yield of cm10t.
   * - A1
     - The equations were run on ngspice's own currents to find where the
       four tt misses of confirm arise: each kit device of cm6t and cm10t
       swept in ngspice over VGS, VDS and VSB in 10 mV steps at tt, and the
       tables put in place of the fitted model. The equations then give
       HSNM 717.5, RSNM 363.7 and WTI 26.22 uA for cm6t against 717.8,
       363.75 and 26.22 in the benches, and 704.8, 416.5 and 29.52 uA for
       cm10t against 704.95, 416.64 and 29.52. DRV comes out at 200 and
       170 mV, the benches' figures, once the junction current of each table
       is moved to the junctions (A5).
     - none
     - No fix. The node solution, the N-curve and the DRV criterion of two
       lobes hold, so the misses lie in the fitted device law (A2 to A5).
     - This run, and the model-device tests of test_equations.py, which
       hold the N-curve, both butterflies and the DRV scan to ngspice on the
       same device law.
   * - A2
     - WTI at tt missed by -26.5% (cm6t, 19.3 against 26.2 uA) and -26.0%
       (cm10t, 21.9 against 29.5 uA). At the write-trip point of cm6t
       (Q 1.331 V, QB 0.372 V) the whole 26.22 uA flows through the pull-up
       PR at VSG 1.43 V and VSD 0.47 V, where the fit gave 19.95 uA (-24%).
       The fitted pfet_01v8 slope factor of 2.5, which its subthreshold
       swing of about 170 mV per decade sets, also set the pinch-off at
       (VGS - Vt) / n, about 0.25 V, so the model saturated far too early.
     - high
     - The pinch-off factor bulk times n is fitted apart from the slope
       factor. PR at that bias is now within -10.1% at tt.
     - test_calibrate.py::test_fit_at_cell_biases (the PMOS at VSG 1.43 V,
       VSD 0.47 V within 20% at tt, ss_hot and ff_cold, where the first
       model was -24%, -14% and -27%), and
       test_model.py::test_pinch_off_factor_by_hand.
   * - A3
     - The read access and write devices sit with their source above VSS,
       while calibration tied the body to the source. In the A1 run the
       equations give a WTI of 24.10 uA for cm6t from tables with the body
       at the source and 26.22 uA from tables over VSB, and RSNM 337.6
       against 363.7 mV. At the write-trip point AR (VGS = VDS = 1.43 V,
       VSB 0.37 V) carried 80.25 uA in ngspice and 10.1% more in the model.
     - medium
     - A body term, threshold shift and slope factor from
       gamma (sqrt(0.8 V + VSB) - sqrt(0.8 V)), fitted from gate sweeps with
       the source raised by 0.45, 0.9 and 1.35 V. The equations give every
       device the voltage of its body.
     - test_fit_at_cell_biases (AR at VSB 0.37 V and cm10t's column write
       device at VSB 0.55 V), test_model.py::test_body_term_by_hand,
       test_equations.py::test_raised_source_sees_the_body and the
       model-device tests with gamma on.
   * - A4
     - DRV at tt missed by +25.0% (cm6t, 250 against 200 mV) and +29.4%
       (cm10t, 220 against 170 mV). The fit left out every point within ten
       times the current at VGS = 0, which for the pfet_01v8 is channel
       current (16 pA at VDS 1.8 V), so nothing below VSG of about 0.15 V
       was fitted, and there the pfet's swing steepens from 170 to about
       100 mV per decade. At the trip point of cm6t's hold butterfly at a
       0.2 V supply PL (VSG = VSD = 0.02 V) carried 1.63 pA in ngspice and
       5.65 pA in the model, so the model's trip point sat 13 to 17 mV
       higher and its lobes closed at 0.24 V against 0.19 V.
     - high
     - Every point with drain current is fitted down to VGS = 0, sweeps up
       to 0.36 V resolve the retention bias, and a knee term steepens the
       weak-inversion slope below it.
     - test_fit_at_cell_biases (the PMOS at VSG = VSD = 0.04 V, where the
       first model was +182%, +17% and +259% off, a pull-down at 0.2 V and
       an off pull-down, where it was -95%, -14% and -100% off) and
       test_model.py::test_steep_slope_below_the_knee.
   * - A5
     - The kit's devices carry no junction areas, so each junction holds
       ngspice's gmin of 1 pS, which the first model neither fitted nor
       placed. In the A1 run the tables with their junction current left in
       the channel give DRV 210 and 180 mV, and with it moved to a
       conductance from each diffusion to its body 200 and 170 mV, the
       benches' figures.
     - medium
     - The junction conductance comes from a sweep of the body with gate,
       drain and source at 0 V, and the node currents carry it to the body.
     - test_equations.py::test_junctions_of_a_storage_node,
       test_drv_matches_ngspice_of_model_devices (the bench's scan and the
       model both give 0.19 V, and 0.20 V with the junctions across the
       channels) and test_calibrate.py::test_junction_is_the_simulator_floor.
   * - A6
     - With the extended law, neighbouring grid sizes may fit similar
       curves with different parameters (at ff_cold n 2.06 and theta 20 at
       nfet_01v8 0.50/0.15, n 1.61 and theta 4.5 at 0.63/0.15). A blend of
       their parameters gave currents up to 3.7 times ngspice's at
       0.56/0.15 and VGS up to 0.3 V, with an RMS relative error of 0.61
       there.
     - medium
     - The tables blend the logarithms of the neighbouring fits' currents,
       each evaluated at the requested size. The RMS relative error at
       0.56/0.15 is then 0.11.
     - test_model.py::test_blend_between_sizes_is_geometric.
   * - A7
     - After the fixes of A2 to A6 every figure of both cells agrees within
       20% at all seven corners (cm6t at the sizer's new sizes). The largest
       error is WTI at the cold corners, -15.0% and -15.3% for cm6t at
       tt_cold and ff_cold and -12.4% for cm10t at tt_cold, from the linear
       region of the short devices at -40 C (PR at VSG 1.43 V, VSD 0.47 V is
       -18% at tt_cold). The first model missed twelve figures at those four
       corners, among them DRV by -53% and +64% and WTI by -28% to -30%.
     - low
     - No fix. A velocity-saturation divisor in the drain spread was tried
       and dropped: it moved cm6t at ff_cold, at the sizes then in use, to
       WTI -37.0% and RSNM -31.5%. A DIBL that grows with inversion, added
       to that law at 0.05 and 0.1 per volt, left the fit of nfet_01v8
       0.63/0.15 at ff_cold no better (RMS error in the logarithm 0.176 and
       0.177 against 0.172).
     - ``cutmargin confirm`` at tt_cold, tt_hot, ss_cold and ff_cold, outside
       the short form.
   * - G1
     - measure.crossing_time starting at the second step missed an edge
       between the first two samples, and every test passed.
     - medium
     - A case whose only edge lies between the first two samples, rising
       and falling.
     - test_delay.py::test_edge_between_the_first_two_samples.
   * - G2
     - The batch N-curve measurement repeated the bench's unit scaling, so
       SINM scaled by 1e3 instead of 1e6 in batch.py passed, since only the
       bench's copy was tested.
     - medium
     - The batch measurements call the bench's figure functions, so one
       scaling serves both uses, and the batch measurement is tested against
       a cubic with SINM and WTI of some 18 and 24 uA.
     - test_batch.py::test_ncurve_sample_in_millivolts_and_microamps and
       test_ncurve.py::test_bench_on_cubic.
   * - G3
     - The batch write-trip measurement repeated the bench's checks, so
       dropping its check that the cell starts at Q = 1 passed. It also
       lacked the bench's check that the sweep starts at VDD.
     - medium
     - The batch measurement calls the bench's write-trip function, which
       holds both checks.
     - test_batch.py::test_wtrip_sample_not_holding_one_fails and
       test_wtrip_sample_starting_below_vdd_fails, and
       test_wtrip.py::test_bench_refuses_cell_not_holding_one.
   * - G4
     - characterise could drop a failed mismatch sample without counting
       it, and its spread then covered fewer samples with no failure shown.
     - high
     - One function returns the values of the samples that ran and every
       failed sample, for characterise and confirm alike, and characterise
       fails unless the samples that ran and those that failed add up to
       the count it ran. A test runs characterise on made-up outcomes with
       two failed samples.
     - test_batch.py::test_characterise_counts_each_failed_sample and
       test_sample_figures_return_every_failed_sample.
   * - G5
     - The sigma rows of confirm could drop failed mismatch samples before
       their failure check, and the sigma then came from the rest.
     - high
     - The sigma rows take the shared counting function, fail on any failed
       sample, and fail unless every sample gave both lobes and the margin.
     - test_confirm.py::test_failed_sample_fails_the_sigma_rows, with the
       first, the last and two middle samples failed, and
       test_sigma_rows_take_the_spread_of_every_sample.
   * - G6
     - runner.run_batch could keep a sample whose measurement raised as an
       outcome with no figures and no error, which counted as a sample that
       ran.
     - high
     - A measurement that raises fails its own sample with its message, and
       one that gives no figure fails too. The other samples of the session
       keep their figures.
     - test_runner.py::test_sample_whose_measurement_fails_is_failed_and_the_others_kept.
   * - G7
     - tools/testbenches.py starting the write-trip testbench at Q = 0
       passed, since no test ran the generator.
     - medium
     - A test runs the generator into a scratch folder and compares every
       file it writes with the committed schematics, and checks the
       write-trip testbench's initial Q = 1 of both cells. The generator's
       first, dead definition of symbol_pins is removed.
     - test_testbenches.py::test_generator_writes_the_committed_testbenches
       and test_write_trip_testbench_starts_at_q_one.
   * - G8
     - The wdelay post script reporting the faster of its two writes passed.
     - high
     - Waveforms with unequal delays of the write of 0 and of 1, in both
       orders, through the post script.
     - test_delay.py::test_wdelay_reports_the_slower_write_in_both_orders.
   * - G9
     - A fine shrink that never tried the minimum width passed, because no
       test reached it through the shrink and the local-minimum test held
       an area term that never held.
     - low
     - The area term is removed, and a model in which the pull-up can reach
       the minimum width only after the pull-down has shrunk must end at
       0.42 um.
     - test_sizer.py::test_fine_shrink_reaches_the_minimum_width and
       test_sized_cell_meets_goal_and_is_a_local_minimum.
   * - G10
     - A yield sample file cut inside its last value or before its last
       row gave a yield.
     - medium
     - The sample file's first row holds its count of samples. The reader
       fails, naming the file, when the rows differ from the count or the
       last row has no line end.
     - test_yields.py::test_sample_file_cut_inside_or_before_its_last_row_fails
       and test_sample_file_with_a_row_past_its_count_fails.
   * - G11
     - A values.csv cut before the last corner of a row gave the worst over
       the corners left.
     - medium
     - Each row of values.csv must hold every corner of its specification
       row, each once, and the datasheet fails naming the file otherwise.
       A statistic row gives its corner on two lines, the mean minus and
       plus 3 sigma, and must hold both lines of each corner.
     - test_datasheet.py::test_values_cut_before_the_last_corner_of_a_row_fail,
       with one and both lines of a statistic row's corner cut, and
       test_values_row_with_a_corner_twice_fails.
   * - G12
     - A butterfly sweep that stopped before VDD gave a margin.
     - medium
     - The bench and batch butterflies, the DRV scan and the datasheet's
       reading of the sign-off run's butterflies, samples and scans check
       that each forward and reverse sweep starts at 0 and ends at its
       supply within 1 uV, and fail naming the file.
     - test_batch.py::test_snm_sweep_that_stops_before_vdd_fails (1 uV
       either side of the limit), test_snm_sweep_cut_before_its_last_row_fails,
       test_snm_sweep_that_starts_above_zero_fails,
       test_drv_sweep_that_stops_before_its_supply_fails and
       test_datasheet.py::test_butterfly_cut_before_its_supply_fails.
   * - I1
     - SIGTERM to a ``cutmargin yield`` run of 200 samples on 2 workers
       ended the main process with exit 143, while both pool workers,
       adopted by init, went on starting ngspice sessions at full load.
     - high
     - Each pool worker and each tool that a command starts leads a process
       group of its own, which its ngspice runs join. On SIGINT or SIGTERM
       calibrate, calibrate-mismatch, confirm, characterise, yield and the
       benchmark kill every such group, wait until none of its processes
       runs, keep the earlier outputs and exit with 128 plus the signal's
       number after a one-line message.
     - test_interrupts.py::test_signal_ends_every_child, which signals each
       of the six commands once ngspice runs and finds no process of the
       command's session left and the earlier output unchanged.
   * - I2
     - SIGINT did not stop a yield run. The pool waited for all 200 queued
       samples, then the run ended in a bare KeyboardInterrupt traceback and
       wrote nothing.
     - high
     - SIGINT takes the same path as SIGTERM, and the sessions still queued
       are cancelled.
     - test_interrupts.py::test_signal_ends_every_child with SIGINT.
   * - I3
     - The progress bar of a yield run stayed at 0/200 until a whole
       session of 25 samples returned.
     - low
     - Each pool worker reports a sample as soon as its outputs exist, and
       the bar counts samples.
     - test_interrupts.py::test_progress_counts_samples_as_they_end.
   * - I4
     - With ``signoff`` missing from PATH, characterise ended in a Python
       traceback.
     - medium
     - characterise and yield check before any run that ngspice is on
       PATH, and signoff too where the cell is laid out, and stop with a
       one-line error that names the tool.
     - test_inputs.py::test_characterise_without_signoff_fails_before_any_run,
       test_cell_without_layout_needs_no_signoff and
       test_missing_ngspice_fails.
   * - I5
     - With PDK_ROOT at a folder without sky130A, characterise sent the user
       to a Magic log.
     - medium
     - Every command that simulates checks for sky130A under PDK_ROOT before
       any run.
     - test_inputs.py::test_kit_root_without_the_kit_fails_before_any_run
       (characterise, yield and calibrate).
   * - I6
     - The message of an unknown row of ``cutmargin yield`` did not say
       which rows exist.
     - low
     - The message lists the rows of the specification.
     - test_inputs.py::test_unknown_row_lists_the_rows.
   * - I7
     - A spec that named its kit as nokit was read with the key ignored, and
       a sizing file was written.
     - medium
     - An unknown key of a spec or of a target is an error. A named kit must
       be a folder under PDK_ROOT and be sky130A, the kit that cutmargin is
       calibrated on.
     - test_inputs.py::test_spec_of_a_made_up_kit_writes_nothing,
       test_kit_on_the_machine_but_not_in_use_fails,
       test_kit_that_is_no_name_fails, test_unknown_key_of_a_spec_fails,
       test_unknown_key_of_a_target_fails and
       test_spec_of_the_kit_in_use_is_read.
   * - I8
     - A margin target of zero or less was accepted.
     - medium
     - A target must be above 0.
     - test_inputs.py::test_target_of_zero_or_less_fails,
       test_target_just_above_zero_is_read and
       test_size_with_a_zero_target_writes_nothing.
   * - I9
     - ``cutmargin yield --samples 0`` or ``-5`` overwrote the previous
       yield table with a file that held only its header.
     - high
     - The argument parser refuses, in one line, a sample count below 2 for
       yield and characterise, below 2 and above 0 for confirm, and a
       worker count below 1.
     - test_inputs.py::test_yield_refuses_a_sample_count,
       test_counts_just_past_each_limit and
       test_commands_refuse_no_workers.
   * - I10
     - ``cutmargin characterise --samples -5`` simulated for 71 s before it
       failed.
     - medium
     - The fix of I9.
     - test_inputs.py::test_characterise_refuses_a_negative_sample_count.
   * - I11
     - An output folder that could not be written ended the command in a
       traceback.
     - medium
     - Each command makes its output folder and writes a scratch file in it
       before any run, and an I/O error later in a run ends the command with
       one line.
     - test_inputs.py::test_folder_at_or_below_a_file_fails,
       test_writable_folder_is_made,
       test_size_into_an_unwritable_folder_fails,
       test_calibrate_into_an_unwritable_folder_fails and
       test_yield_into_an_unwritable_folder_fails.
   * - I12
     - ``cutmargin confirm`` ran every bench before it read the calibration,
       so a missing calibration failed only at the end of the run.
     - low
     - confirm reads the tables of each corner, and the mismatch table where
       it draws samples, before the first bench.
     - test_inputs.py::test_confirm_without_calibration_fails_before_any_run
       and test_confirm_sigma_rows_need_the_mismatch_table.
   * - I13
     - ``make install`` put a copy of the package into the interpreter, and
       a ``cutmargin`` typed later ran that copy silently after the clone
       had changed.
     - medium
     - ``make install`` makes .venv with an editable install of the clone,
       and a ``cutmargin`` started in a clone's root stops with a one-line
       error when it is another copy.
     - test_inputs.py::test_copy_other_than_the_clone_s_fails and
       test_copy_of_the_clone_runs.
   * - R15
     - RSNM under mismatch is the smaller of two lobes, so a single
       sensitivity vector cannot give its mean or its sigma. At sf_hot the
       earlier sizes had a measured mean 32 mV under nominal, and forward
       and central differences gave sigmas of 41.9 and 10.2 mV against the
       26.5 mV measured.
     - high
     - Each lobe of RSNM and each written side of WTI is a normal part with
       its own sensitivity to each device's threshold, taken by central
       differences at one sigma. The two parts are combined as the minimum
       of two correlated normal figures with Clark's formulas, and the skew
       and kurtosis of that minimum come from Gauss-Hermite quadrature. At
       the sizes of sizing/cm10t.toml the sizer predicts rsnm_mc at sf_hot as
       a mean of 371.5 mV and a sigma of 17.1 mV, a mean minus 3 sigma of
       320.2 mV, and signoff's 40 samples after extraction give 320.7 mV.
     - test_spread.py::test_two_equal_independent_lobes_follow_the_closed_form,
       test_mirror_lobes_give_the_folded_normal and
       test_moments_agree_with_a_fixed_seed_draw. ``make confirm-full``
       compares the predicted mean shift from nominal, the sigma and the
       mean minus 3 sigma of RSNM at tt and sf_hot, of WTI at tt and
       sf_cold and of HSNM at tt with 200 mismatch samples of the rsnm,
       ncurve and hsnm testbenches, and ``make confirm`` compares the same
       rows on 40 samples in CI (report Full confirm of cm6t and cm10t,
       section 3).
   * - R16
     - An area-minimising sizer lands rsnm_mc on its limit, where the
       40-sample statistic alone decides the verdict. That statistic spreads
       by about 0.46 sigma for the RSNM shape.
     - high
     - The sizer holds the 1% lower quantile of the 40-sample mean minus
       3 sigma to the limit plus guard, about mean minus 4.1 sigma for the
       RSNM shape. The search also tries read-access lengths from 0.15 to
       0.50 um, which raise the cell ratio of cm10t without any cost to its
       write port.
     - test_spread.py::test_quantile_of_the_40_sample_statistic_agrees_with_a_fixed_seed_draw
       and test_rsnm_shape_sits_about_four_sigma_under_the_mean;
       test_sizer.py::test_mismatch_target_just_met_and_just_missed and
       test_read_access_may_grow_in_length_to_half_a_micron.
   * - R17
     - A fixed weak pull-down patch stops meaning a cell ratio under 1 once
       the access grows, and no fault tested the mismatch rows.
     - medium
     - tools/fault_patches.py writes both pull-down patches from
       sizing/cm10t.toml. weak_pulldown sets the pull-down to the minimum
       width and the shortest length that gives a cell ratio of 0.8 or less
       to the read access. weak_pulldown_mc narrows the pull-down to the
       minimum width at its sized length. ``make sizes`` fails unless the
       sizer predicts each patched cell under its row's limit.
     - test_fault_patches.py, the rebuilt check of both patches, and the
       faults weak_pulldown (spec:rsnm_worst) and weak_pulldown_mc
       (spec:rsnm_mc) of ``signoff run``.
   * - R18
     - The ncurve bench forced and swept Q only, so a cell whose QB side
       writes harder reported the stronger side's WTI.
     - medium
     - The ncurve testbench sweeps Q and then QB, each through its own
       forcing source with the other released behind 1 Tohm, and the bench
       prints wti_q_ua, wti_qb_ua and the smaller as wti_ua.
     - test_ncurve.py::test_bench_takes_the_weaker_side and
       test_batch.py::test_ncurve_sample_takes_the_weaker_side, each with
       unequal sides in both orders. Importance sampling with one failure
       point per lobe and side is row H1.
   * - R19
     - The new corners, rows and faults add runs to a CI that must end
       within 60 minutes on two cores.
     - high
     - Every CI stage is timed pinned to two cores, and the times stand in
       the README. No check was dropped. Pinned to two cores .ci/run took
       2435 s on e2e453e, of which tests 723 s, calibrate 701 s and signoff
       693 s. With the read-current and leakage benches, the mismatch
       confirm at the skewed corners, banks and importance sampling it took
       2569 s on ffafaba, of which tests 773 s, calibrate 801 s and signoff
       657 s. The banks keep the added confirm corners at 156 s.
     - The two-core CI run of commit ffafaba named in the README, section
       1.
   * - C1
     - On a second kind of x86 machine, ``make sizes`` fails because the
       sizer's cm6t file gives a predicted RSNM of 309.1 mV against the
       committed 309.0 mV, with the same W and L. The fit of the device model
       differs in its last bits from one CPU to another, and the check
       compared its rounded output byte for byte.
     - medium
     - ``cutmargin compare`` replaces cmp. Every line must match exactly,
       except the predicted value of each margin, which may differ by one
       unit of its last printed digit with the same decimals. On a machine
       with AVX-512, the fit with numpy's AVX-512 paths disabled moves the
       cm6t RSNM at ff_cold from 309.020 to 309.033 mV, and both fits give
       the committed sizing files at the seven corners they were sized at.
     - test_compare.py, with a predicted value one digit off passing and two
       digits off, a changed W or L and a changed corner, limit or guard
       failing, in both directions. test_last_bits.py moves every fitted
       parameter one unit in the last place, up and down, and sizes both
       cells again.
   * - C2
     - On the same machine, ``make datasheet-check`` fails on a predicted
       HSNM of 642.58 mV against the committed 642.59 mV.
     - medium
     - The check takes the Predicted and Error columns of the confirm tables
       of section 5 within one unit of their last digit, and every other
       line, the simulated figures and verdicts among them, exactly. On a
       machine with AVX-512, the fit with those paths disabled gives all 36
       predictions of section 5 as committed, and the fit with them enabled
       gives the WTI of cm10t at ff_hot as 42.53 uA against the committed
       42.52 uA. A sign-off and confirm run with the enabled fit, under the
       lock of commit 804c6d7, fails the former byte comparison on that line
       alone and passes this check.
     - test_compare.py, with a prediction or error one digit off passing and
       two digits off, a simulated figure one digit off and a changed verdict
       failing. test_last_bits.py renders section 5 from the calibration
       moved one unit in the last place, up and down.
   * - C3
     - On further x86 machines, ``make datasheet-check`` fails on the
       predicted RSNM of both cells at ff_hot, 426.27 mV against the
       committed 426.29 mV. The fit of a size started at steep = 0, where
       the knee has no gradient, and the host's BLAS kernel chose which of
       several minima it stopped in. Refitted from the sweeps of
       ``make calibrate`` at commit 1a1bc6e on one machine, the host's
       kernel gave 426.26 mV, Haswell's 426.29, Sandybridge's 426.39 and
       Zen's with numpy's AVX-512 paths off 426.27, and the predictions of
       these four set-ups differed by up to 0.45% over the eleven corners.
       The tolerance of one unit of the last digit of C1 and C2 covers
       rounding, not another minimum.
     - high
     - The knee is held at five values from -1.15 to -0.35 V while the rest
       is fitted, and the fit of least cost is then freed, to a tolerance of
       1e-15. The knee is bounded at -0.3 V, since with the bound at -0.1 V
       nfet_01v8 0.42/0.15 at ff_cold reached a lower cost at a knee of
       -0.14 V and missed a cell bias by -33.0%. Refitted from the same
       sweeps on the tree of commit c51badf, the four set-ups reach the same
       minimum at every size and corner, and their predictions of both
       cells at all corners agree within 1.6e-6. The sizing files are
       unchanged. At ff_cold the predicted RSNM of both
       cells moves from 396.80 to 399.85 mV and the WTI of cm6t from 29.79
       to 30.03 uA (row T5).
     - test_calibrate.py::test_fit_same_under_each_kernel, which fits
       nfet_01v8 0.42/0.25 at ff_hot under the host's kernel and those of
       Prescott, Nehalem, Sandybridge and Haswell that the host's flags
       allow, and failed with the fit from steep = 0 at a current 2.0% off
       under Sandybridge. test_fit_at_cell_biases, which failed at ff_cold
       with the knee bounded at -0.1 V. test_fit_keeps_the_deeper_valley
       and test_fit_frees_the_least_cost_knee, with unequal costs in both
       orders, a failed fit of lower cost and costs just inside and just
       outside the tie. test_fit_that_never_converges_fails, with every
       held fit or the freed fit failing.
   * - C4
     - Each worker of the calibration pool ran OpenBLAS with a thread for
       every core, so the fits of eight workers contended for the cores.
       With the test suite running beside them, the fits of
       ff_hot on the tree of commit c51badf took 67 s of processor time
       with eight threads and 26 s with one.
     - low
     - The package sets one OpenBLAS thread a process before numpy loads,
       unless the environment sets another count. ``cutmargin calibrate``
       on the tree of commit c51badf took 90 s on eight workers.
     - No test. The calibrate stage of ``.ci/run`` prints its time.
   * - L1
     - With ngspice's default GMIN of 1e-12 S across every junction, each
       diffusion that VDD reverse-biases adds 1.8 pA, which raises the
       supply leakage of the schematic cm10t at tt_cold from 1.2 pA to
       8.4 pA.
     - medium
     - The leakage testbench sets GMIN to 1e-15 S, and the hand check runs
       its single devices with the same GMIN.
     - test_read_leak.py, test_leak_testbench_lowers_gmin and
       test_hand_checks_at_tt.
   * - L2
     - A cell that flips when its read port opens still gives a current,
       that of the wrong side, and a leakage figure would be that of the
       other state.
     - high
     - Both benches fail without a figure unless Q lies at least half the
       supply below QB at the operating point.
     - test_read_leak.py, a lopsided cell that flips on read in ngspice, and
       synthetic points on each side of the limit.
   * - L3
     - cm10t is symmetric, so a swapped state gives the same supply leakage
       and its hand check alone cannot catch it.
     - low
     - The hand check also sums the bit-line currents of the off devices,
       and BL and BLB lie six times apart at tt.
     - test_read_leak.py, test_hand_checks_at_tt.
   * - L4
     - signoff sim leaves no figure of a bench without a specification row in
       its values.csv, and a sim folder left from earlier views would still
       hold readable figures.
     - medium
     - The datasheet reads each corner's table and printed figures, takes
       each figure again, and fails on a missing or extra corner or an
       extracted cell that differs from the sign-off run's.
     - test_datasheet.py, test_bad_read_current_or_leakage_run_fails and
       test_run_of_a_flipped_cell_fails.
   * - P1
     - The spec of cm6t held the targets of the first cm10t spec, without
       the read margin and write-trip current under mismatch, so the
       reference was sized to looser targets than cm10t (NL 0.42/0.15, AL
       0.42/0.33) and the datasheet set figures of unequal targets side by
       side.
     - medium
     - The spec of cm6t holds the targets of cm10t with the same corners
       and guards. Sized to them, cm6t takes NL 0.60/0.15 and AL 0.42/0.40.
     - test_sizer.py::test_reference_is_sized_to_the_targets_of_cm10t, and
       the datasheet fails where the two specs differ in a target
       (test_datasheet.py::test_specs_with_other_targets_fail).
   * - P2
     - A target that no allowed size meets ended ``cutmargin size`` with an
       error, so a reference cell that cannot meet the targets of cm10t had
       no sizes to compare.
     - medium
     - A spec with nearest set to true gets the nearest size, the candidate
       of the coarse search whose greatest shortfall past a goal, divided
       by that target's limit, is least, with the smaller area winning a
       tie. The size command names each target missed there with its value,
       corner and goal, and writes them into a [misses] table of the sizing
       file. The cm10t spec does not set it and still fails on a target
       that no size meets.
     - test_sizer.py, with a shortfall just past each goal, the nearest
       size changing just past equal shortfalls, unequal shortfalls in both
       orders, the miss named in the message and the file, and a garbled or
       missing [misses] table failing to load.
   * - P3
     - The cm6t column of the specification table gave the worst simulated
       figure of cm6t over the three corners of the confirm short form
       beside the worst of cm10t over every corner of the row, and with the
       core sizes now shared it would give the hold and read figures of
       cm10t without saying why.
     - low
     - The column is dropped. Section 4.2 of the datasheet compares the W/L
       of every device, the area figures and each target's predicted worst
       value and corner of both cells, marks the misses of cm6t, and says
       which sizes the two cells share.
     - test_datasheet.py, with the comparison section of the synthetic run,
       a miss of cm6t marked, and a garbled or missing [misses] table, sizes
       of another spec and specs of other targets failing.
   * - P4
     - At the targets of cm10t the sizer predicts that cm6t meets every
       target at the sizes of the six devices it shares with cm10t, so the
       decoupling buys 0.6 uA of worst write-trip current (21.1 against
       20.5 uA at sf_cold) and no other margin, for four devices more and
       3.47 against 2.28 um2 of the sizer's area estimate.
     - medium
     - No change to the targets, which are the specification's. With the
       write-trip goals raised to 30 uA in scratch specs, cm6t still meets
       every target, at 2.51 against 3.57 um2 of the sizer's area estimate.
       The short confirm of cm6t at tt, ss_hot and ff_hot with 40 samples
       agrees on every figure, and the full confirm misses on the figures
       of rows T5 and T6.
     - Section 4.2 of the datasheet and ``make sizes``.
   * - K1
     - In HSPICE compatibility ngspice solves each point of a DC sweep from
       a fresh operating point, some 12 Newton iterations a point against
       2, so a bank of K cells costs K times a session's sweeps and gains
       only the loads and resets.
     - medium
     - Banks run ngspice without HSPICE compatibility. The nominal RSNM of
       the two modes agrees within 0.01 mV, and one seed draws different
       mismatch in each, which the sample's bank size records.
     - test_bank.py, every nominal instance of a bank within 0.2 mV of the
       single deck. The 1,000-sample runs of RSNM and WTI in banks against
       sessions, in the report on mismatch runs in banks, section 3.
   * - K2
     - A line source shared by the instances of a bank carries the sum of
       their currents, so an N-curve read from it gives the bank's current,
       not the cell's.
     - high
     - Each instance takes every line through a 0 V source of its own, and
       each current, vector and output of the control block is rewritten
       once an instance.
     - test_bank.py, the rewritten control lines of a forced node and its
       current. The WTI of the 1,000-sample runs, in the report on mismatch
       runs in banks, section 3.
   * - K3
     - One instance whose sweep gives no figure could fail its whole bank,
       or drop out of the count.
     - medium
     - The runner measures each instance apart, and a failed instance is an
       outcome of its own, counted in the yield's failed samples. A fault of
       the session still fails every instance of every bank in it.
     - test_bank.py, a bank in which the third instance fails.
   * - K4
     - A bank of 0 or a negative count, or a bank size that does not divide
       the samples, leaves an empty run or samples without a name.
     - medium
     - Such a bank is refused. K is the largest count up to 50 that divides
       the samples, so it follows from the count alone.
     - test_bank.py, bank sizes of 0, -1, -50, a float, a flag and none, the
       command's --instances 0 and -3, and 1,000 samples in banks of 30.
   * - K5
     - The draw of an instance could depend on what its session ran before,
       or on the worker that ran it.
     - medium
     - The bank's seed is set immediately before its one reset, and a
       sample is named by its seed, its instance and K.
     - test_bank.py, one bank alone against the same bank after another,
       and one worker against two.
   * - K6
     - 200 samples of RSNM in banks run 12.6 times faster than one process
       a sample, not the 20 times asked.
     - medium
     - None. Each sample still costs its three sweeps, some 0.37 s of one
       core for the ten devices of cm10t, against 5.00 s for one process of
       one sample, which caps the ratio near 13.5. Three attempts, the bank
       size, ngspice without HSPICE compatibility and the KLU solver, left
       it at 12.30 on a quiet machine. Only shorter sweeps would reach 20,
       and the benches keep theirs.
     - make benchmark, in the report on mismatch runs in banks, section 5.
   * - H1
     - A cell fails through either lobe of RSNM or the write of either
       side, in mirror regions of about equal probability, so a proposal
       around one failure point reports half the failure probability.
     - high
     - ``cutmargin yield --method is`` finds the failure point of each lobe
       or written side and draws from a mixture with one component around
       each point and a tenth of the samples around the nominal cell.
     - test_importance.py::test_linear_figure_matches_the_closed_form at 4
       and 6 sigma and test_proposal_around_one_point_reports_half.
   * - H2
     - An ngspice session fails as a whole on one sample's fault, so all of
       its samples would count as failing, each with its weight.
     - medium
     - The samples of a failed session run again one a session, and only a
       sample that fails alone counts as failing. It is never dropped.
     - test_highsigma.py::test_failed_session_runs_again_one_sample_a_session
       and test_importance.py::test_failed_simulations_count_as_failures_and_are_never_dropped.
   * - H3
     - The extracted netlist numbers its devices and may swap drain and
       source, so a threshold shift could land on the wrong device.
     - high
     - Each extracted device is matched to its named device by type, gate,
       body and the pair of channel nets, and a map that is not one to one
       fails.
     - test_shifts.py::test_map_that_is_not_one_to_one_or_garbled_fails and
       test_reversed_channel_maps_to_the_same_device.
   * - H4
     - At 6 sigma the ratio of the true density to a component's passes the
       range of a float, so a weight becomes 0 or infinite.
     - medium
     - The mixture density is summed in logarithms.
     - test_importance.py::test_weights_hold_far_past_the_range_of_a_float.
   * - H5
     - At sf_cold the WTI of either side flattens at about 5.26 uA toward
       12 sigma, so no failure point exists at 5 uA within the search, and
       a mixture placed short of the failure region would report a failure
       probability of zero.
     - medium
     - A part that reaches no limit within 12 sigma after six rounds ends
       the run with a message naming its least margin and its count of
       simulations, and no probability. A run with no failing sample ends
       the same way. The datasheet gives WTI as above 12 sigma.
     - test_importance.py::test_limit_never_reached_ends_with_a_message and
       test_run_without_a_failing_sample_reports_no_probability, and the WTI
       call of ``make yield-is`` in the report Mismatch yield of cm10t,
       section 6.5.
   * - H6
     - A gate source shifts only the threshold, while the kit's mismatch
       draw also varies the oxide thickness, so the drawn shifts could
       spread a figure otherwise than the kit does.
     - medium
     - The shifts are drawn at the calibrated sigma(Vt) of each size, which
       the calibration fits to the kit's own draw, and the spread of a
       figure is compared with the kit's on 200 samples of each.
     - test_shifts.py::test_drawn_shifts_match_the_kits_draw_in_mean_and_sigma,
       which passed with the figures of the report Mismatch yield of cm10t,
       section 6.6.
   * - T1
     - The sigma of WTI under mismatch at tt is predicted at 1.28 uA for
       cm6t and 1.48 uA for cm10t, and 200 samples in ngspice give 1.58 and
       1.78 uA, errors of -18.7% and -16.6% that lie outside the 99% band
       of the sigma. The sigma of RSNM agrees at tt and sf_hot. At sf_cold,
       the other corner of the wti_mc row, the sigma of WTI agrees at 1.28
       against 1.20 uA for cm6t and 1.44 against 1.34 uA for cm10t.
     - medium
     - None yet, as the cause is not found. The calibration fits a
       threshold spread alone to each device, and a current such as WTI
       also follows any current-factor mismatch of the kit, which the
       sizer does not model. The sizer's wti_mc of both cells keeps
       15.0 uA at sf_cold against a goal of 6 uA, so the design does not
       rest on the shortfall.
     - The rows cutmargin:agreement:sigma_wti_ua/cm6t/tt and
       cutmargin:agreement:sigma_wti_ua/cm10t/tt of signoff/pending, held
       by ``make confirm`` and ``make confirm-full`` (report Full confirm
       of cm6t and cm10t, section 3).
   * - T2
     - DRV at fs_cold is predicted at 250 mV for cm6t and 190 mV for
       cm10t, against 180 and 150 mV in ngspice, which misses the 20%
       agreement by +38.9% and +26.7%. The confirmation at tt and the
       extreme corners did not run fs_cold, and the pending rows of the
       skewed corners covered it.
     - low
     - None. The prediction lies above ngspice, on the safe side of a
       maximum, and the DRV row is held at ss_hot, where the prediction
       agrees. The fit is checked at VGS = VDS = 0.3 V, above these DRVs.
     - The rows cutmargin:agreement:drv_mv/cm6t/fs_cold and
       cutmargin:agreement:drv_mv/cm10t/fs_cold of signoff/pending, held by
       ``make confirm-full``.
   * - T3
     - The short and the full confirm give each figure under mismatch the
       same key, but an error over 40 samples differs from the error over
       200, so a pending row that lists one error fails the other run. The
       sigma of WTI of cm10t at tt misses by -16.6% over 200 samples, while
       its error of -20.2% over 40 samples lies inside the wider band of
       that count.
     - medium
     - A row of mismatch samples lists its error over each sample count at
       which it misses, as (-16.6%) over 200 samples. A row that lists
       other counts only needs the figure to agree at the run's count.
     - test_confirm.py::test_sample_row_listed_at_both_counts_holds_each,
       test_sample_row_listed_at_another_count_needs_agreement_at_this_one
       and test_sample_row_listed_without_its_count_fails.
   * - T4
     - A failed mismatch sample ended the confirm before its table was
       written, so one failure lost every row of a run of several hundred
       samples.
     - low
     - The rows of that figure and corner are written as failed, with no
       simulated value, the table is written whole, and the command then
       ends with an error naming the first failed row. A failed row is a
       problem of the pending check whatever the list holds.
     - test_confirm.py::test_failed_run_fails_its_rows, with the first,
       the last, two samples or the nominal run failing, and
       test_failed_row_fails_the_pending_check_with_or_without_its_row.
   * - T5
     - The nominal WTI of cm6t at ff_cold is predicted at 30.03 uA against
       38.36 uA in ngspice, 21.7% low.
     - low
     - None. The prediction errs on the safe side, the worst WTI of cm6t
       lies at sf_cold, where it agrees, and the row stands in
       signoff/pending with its figure.
     - make confirm-full, in the report of the full confirm.
   * - T6
     - The sigma of HSNM of cm6t at tt over 200 samples is predicted at
       18.07 mV against 15.10 mV in ngspice, 19.7% high and outside the
       band of 15.69 to 20.50 mV, while cm10t, with the same core, gives
       15.99 mV within it.
     - low
     - None. The prediction errs on the safe side, the row stands in
       signoff/pending with its figure, and the 40-sample short form
       agrees.
     - make confirm-full, in the report of the full confirm.
