.. ============================================================================
..  yield.rst   mismatch yield of the cm10t bit cell
.. ============================================================================

Mismatch yield of cm10t
=======================

1 Runs
------

Each study ran ``cutmargin yield ROW --corner CORNER --samples N`` on the
extracted cm10t at its sizes under mismatch (NL and NR 0.60/0.15, AL and AR
0.42/0.40), and ``make yield`` runs the three studies and the histograms.
The cell and its extraction were those of the tree of commit f3d2b29, and
the runs were made on 2026-12-25 with ngspice-45. The seeds run from the
default 1000 upward, one a sample.

The yield command of that tree dealt the samples of a call into ngspice
sessions of one thread each, at most 25 samples a session, on as many
workers as the cores that taskset leaves it. The command now runs its
samples in banks of many cell instances in one deck, and the report of the
banked runs compares their RSNM and WTI statistics with these. The three calls ran under ``taskset -c 0-3``, so on
four workers, while other ngspice jobs ran on the other four cores of the
machine, with a load average between 10 and 13. Their wall times are those
of a shared machine, and the core time is the user and system time of the
call and its ngspice processes, both from GNU time.

The calls, in the order they ran, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 12 12 10

   * - Call
     - Seeds
     - Samples
     - Wall time
     - Core time
     - Sessions
   * - ``yield rsnm_worst --corner sf_hot --samples 1000``
     - 1000 to 1999
     - 1000
     - 480.0 s
     - 1886.9 s
     - 40
   * - ``yield wti_worst --corner sf_cold --samples 1000``
     - 1000 to 1999
     - 1000
     - 263.0 s
     - 1011.6 s
     - 40
   * - ``yield drv_ss_hot --corner ss_hot --samples 200``
     - 1000 to 1199
     - 200
     - 684.7 s
     - 2308.7 s
     - 9

A sample of RSNM took 1.89 s of core time, one of WTI 1.01 s and one of DRV
11.5 s. The DRV call first ran one nominal session alone, from whose DRV of
230 mV at ss_hot the command set the supply scan of the samples to 380 mV
down to 80 mV in 10 mV steps. No sample's scan ended at an edge of that
window, so none was run again from 1.8 V.

Each study ran at the corner of the specification where the sign-off run
gives the row its lowest nominal value, and the skewed corners are corners
of the specification. The nominal values of the sign-off run of the same
tree (``signoff run -j 4 signoff/cm10t.toml``) at the two lowest corners of
each row are listed below. Its spec check passed, and its rebuilt check failed
on the two fault patches, which that tree had not built.

.. list-table::
   :header-rows: 1
   :widths: 18 18 12 12 12 14

   * - Row
     - Corner
     - Process
     - Temperature
     - Supply
     - Nominal
   * - rsnm_worst
     - sf_hot
     - sf
     - 125 C
     - 1.8 V
     - 392.39 mV
   * - rsnm_worst
     - sf_cold
     - sf
     - -40 C
     - 1.8 V
     - 401.04 mV
   * - wti_worst
     - sf_cold
     - sf
     - -40 C
     - 1.8 V
     - 20.875 uA
   * - wti_worst
     - ss_cold
     - ss
     - -40 C
     - 1.8 V
     - 25.718 uA
   * - drv_ss_hot
     - ss_hot
     - ss
     - 125 C
     - 1.8 V
     - 230 mV

2 Results
---------

The figures of each study are listed below, as the yield command printed
them. Samples is the count drawn, failed runs the samples whose run gave no
value, and failing samples those whose value misses the limit. Mean, sigma,
least and greatest are over the samples that ran. The distance is that of
the mean from the limit in sigma, positive on the passing side. The tail is
the normal estimate of the failure probability at that distance, and the
counted fraction takes failed runs and failing samples together over all
samples drawn.

.. list-table::
   :header-rows: 1
   :widths: 11 8 9 7 7 7 8 7 7 8 7 8 7

   * - Row
     - Corner
     - Limit
     - Samples
     - Failed runs
     - Failing samples
     - Mean
     - Sigma
     - Least
     - Greatest
     - Distance
     - Normal tail
     - Counted
   * - rsnm_worst
     - sf_hot
     - at least 250 mV
     - 1000
     - 0
     - 0
     - 373.42 mV
     - 16.77 mV
     - 302.83 mV
     - 410.59 mV
     - 7.36
     - 9.2e-14
     - 0
   * - wti_worst
     - sf_cold
     - at least 5 uA
     - 1000
     - 0
     - 0
     - 19.879 uA
     - 1.357 uA
     - 15.224 uA
     - 23.906 uA
     - 10.97
     - 2.7e-28
     - 0
   * - drv_ss_hot
     - ss_hot
     - at most 700 mV
     - 200
     - 0
     - 0
     - 262.05 mV
     - 32.32 mV
     - 170 mV
     - 360 mV
     - 13.55
     - 3.9e-42
     - 0

No sample of RSNM at sf_hot fails the 250 mV limit, against 862 of 1000 in
the study of the first sizes (NL and NR 0.42/0.15, AL and AR 0.42/0.25),
whose mean was 222.57 mV and sigma 26.52 mV. No sample of WTI or DRV fails
either.

3 The 40-sample statistic
-------------------------

The rows rsnm_mc and wti_mc judge the mean minus 3 sigma of 40 samples,
which signoff draws with its own seeds. The table below sets the value that
the sign-off run judged beside the same statistic of the 1000 samples, the
least, mean and greatest of that statistic over the 25 runs of 40
consecutive seeds of the study, and the sizer's prediction
(``cutmargin predict cm10t --corners tt,sf_hot,sf_cold``). The block
figures come from ``tools/yield_summary.py`` on the sample files of the
study.

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 11 11 10 10 10 10 10

   * - Row
     - Corner
     - Limit
     - Sign-off, 40 samples
     - Study, 1000 samples
     - Least of 25 blocks
     - Mean of 25 blocks
     - Greatest of 25 blocks
     - Predicted
     - Predicted 1% of 40
   * - rsnm_mc
     - sf_hot
     - 250 mV
     - 320.68 mV
     - 323.11 mV
     - 301.89 mV
     - 323.68 mV
     - 339.29 mV
     - 320.24 mV
     - 303.17 mV
   * - wti_mc
     - sf_cold
     - 5 uA
     - 15.154 uA
     - 15.81 uA
     - 14.62 uA
     - 15.82 uA
     - 16.72 uA
     - 16.18 uA
     - 14.99 uA

The sign-off value of each row lies within the spread of the 25 blocks, and
the least block stays 51.89 mV over the RSNM limit and 9.62 uA over the WTI
limit. The statistic of 40 samples spreads by 8.90 mV for RSNM and 0.495 uA
for WTI from one block to the next, which is 0.53 and 0.36 of the figure's
sigma. The sizer held the 1% lower quantile of the statistic to the limit
plus its guard band, and the least of the 25 blocks lies 1.28 mV under that
quantile for RSNM and 0.37 uA under it for WTI, one block in 25 where the
quantile expects one in 100.

The sizer predicts a mean of 371.49 mV and a sigma of 17.08 mV for RSNM at
sf_hot, against 373.42 mV and 16.77 mV over the study, and a mean of
20.20 uA and a sigma of 1.34 uA for WTI at sf_cold, against 19.879 uA and
1.357 uA.

4 Discussion
------------

4.1 RSNM at sf_hot
~~~~~~~~~~~~~~~~~~

The mean of the samples lies 18.97 mV under the nominal 392.39 mV, because
the figure is the lesser of the two lobes of the butterfly and mismatch
widens one lobe while it narrows the other. The distribution is skewed to
the failing side, with a skewness of -0.662. On the failing side 34 samples
lie more than 2 sigma from the mean where a normal distribution would put
22.8, 16 more than 2.5 sigma where it would put 6.2, and 6 more than 3 sigma
where it would put 1.3. The normal tail of 9.2e-14 at 7.36 sigma therefore
overstates the margin, and the least sample, seed 1084 at 302.83 mV, lies
4.2 sigma under the mean.

4.2 WTI at sf_cold
~~~~~~~~~~~~~~~~~~

The figure is the lesser write-trip current of the two written sides, and
its distribution is near normal, with a skewness of -0.082 and 25, 8 and 2
samples beyond 2, 2.5 and 3 sigma on the failing side where a normal one
would put 22.8, 6.2 and 1.3. The least sample, seed 1897 at 15.224 uA, lies
3.4 sigma under the mean.

4.3 DRV at ss_hot
~~~~~~~~~~~~~~~~~

The greatest DRV of 200 samples is 360 mV, seed 1060, 340 mV under the
limit. The mean lies 32 mV above the nominal 230 mV because the scan stops
at the first supply at which one lobe closes, and mismatch narrows one of
the two lobes. The figure steps by the 10 mV of the scan, so its sigma
carries a rounding of about 3 mV.

4.4 Distance against array size
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 16x16 array holds 256 cells. For 90% of such arrays to hold no failing
cell each cell must hold at 3.34 sigma, and for 999 in 1000 at 4.47 sigma.
A memory of 1,048,576 cells needs 5.20 and 6.01 sigma. The distance of each
study and the failing cells that the normal tail gives are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 20 20 22

   * - Row
     - Corner
     - Distance
     - Failing cells in 256
     - Failing cells in 1 Mbit
     - Reaches 6.01 sigma
   * - rsnm_worst
     - sf_hot
     - 7.36
     - 2.4e-11
     - 9.7e-8
     - yes, by the normal tail
   * - wti_worst
     - sf_cold
     - 10.97
     - 6.9e-26
     - 2.8e-22
     - yes, by the normal tail
   * - drv_ss_hot
     - ss_hot
     - 13.55
     - 1.0e-39
     - 4.2e-36
     - yes, by the normal tail

Each distance is a normal estimate that 1000 samples cannot test in the
tail, and for RSNM the skew of section 4.1 makes it optimistic. With no
failing sample the counted fraction only bounds the failure probability
below about 3/1000, or 0.003, at 95% confidence, which is 2.75 sigma.

4.5 Not run
~~~~~~~~~~~

No yield study ran at the specification's other corners, and no HSNM yield
study ran. The cell and its limits are unchanged by this study.

5 Histograms
------------

The histograms below are generated by tools/yield_plots.py from the sample
files of the studies. The bins are of fixed width, 5 mV for RSNM, 0.5 uA
for WTI and 10 mV for DRV centred on the steps of the scan, and the red
line marks the limit. Failed runs have no value and are not drawn.

.. figure:: yield_rsnm_worst_sf_hot.png

   RSNM of 1000 mismatch samples at sf_hot against the 250 mV limit.

.. figure:: yield_wti_worst_sf_cold.png

   WTI of 1000 mismatch samples at sf_cold against the 5 uA limit.

.. figure:: yield_drv_ss_hot_ss_hot.png

   DRV of 200 mismatch samples at ss_hot against the 700 mV limit.

6 Importance sampling
---------------------

6.1 Method
~~~~~~~~~~

``cutmargin yield ROW --corner CORNER --method is`` estimates the failure
probability of a row at one corner by importance sampling of the device
thresholds. The tool rewrites the extracted cm10t so that the gate of each
device sits behind a voltage source whose value is the subcircuit parameter
dvt_NAME, 0 by default, and runs the bench on the nominal models of the
corner, so that the drawn shifts are the only mismatch. A positive shift
raises the threshold magnitude of an NMOS and of a PMOS alike, the source
lowering the gate of an NMOS and raising the gate of a PMOS. The extracted
netlist numbers its devices and may swap drain and source, so each device
is matched to its named device by type, gate, body and the pair of channel
nets, and a map that is not one to one fails. Each sample sets the ten
sources by alter before its sweeps, so a session needs no reset between
samples. ``--method shift`` draws the same shifts by plain Monte Carlo.

The shift of each device is drawn in units of the calibrated sigma(Vt) of
its size, listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Device
     - Type
     - W/L
     - sigma(Vt)
   * - PL, PR
     - pfet_01v8
     - 0.42/0.15 um
     - 24.81 mV
   * - NL, NR
     - nfet_01v8
     - 0.60/0.15 um
     - 37.12 mV
   * - AL, AR
     - nfet_01v8
     - 0.42/0.40 um
     - 19.12 mV
   * - WOL, WIL, WOR, WIR
     - nfet_01v8
     - 0.42/0.15 um
     - 58.95 mV

A row fails where either of its two parts reaches the limit. The parts of
rsnm_worst are the two lobes of the read butterfly, upper_left_mv and
lower_right_mv, and those of wti_worst are the two written sides,
wti_q_ua and wti_qb_ua. The search for the most probable failure point of
each part starts along the part's sensitivity vector from the sizer, at the
linear estimate of its distance. Each round finds where the simulated part
reaches its limit along the current direction, and then the gradient there
by forward differences of 0.5 sigma. The point is taken once the gradient
lies within 0.05 rad of the direction. A direction along which no point
within 12 sigma reaches the limit is turned by a Hasofer-Lind step from its
point of least margin. A part that still reaches no limit after six rounds
ends the run with a message, and no probability is reported. A shift of 12
sigma moves the threshold of a minimum write device by 707 mV, and the
search goes no further.

The samples are drawn from a mixture of unit normals, one around the
failure point of each part with 45% of the samples and one around the
nominal cell with 10%, and each sample is weighted by the ratio of the true
density to the mixture's. The mixture follows Kanj, Joshi and Nassif,
Mixture Importance Sampling and Its Application to the Analysis of SRAM
Designs in the Presence of Rare Failure Events. A session of samples that fails as a whole runs
its samples again one a session, and a simulation that still fails counts
as a failing sample of every part. The failure probability is the sum of
the weights of the failing samples over the sample count, its 95% interval
is the normal interval of that mean, and the equivalent sigma is the normal
distance with that one-sided tail.
The interval of plain Monte Carlo is the exact binomial one.

6.2 Runs
~~~~~~~~

``make yield-is`` runs the calls of this section in the order of its
Makefile, with the check limits of section 6.3 set there. The calls ran on
2026-12-25 with ngspice-45 on the extracted cm10t at the sizes under
mismatch, in the order listed in the next table with their wall times from
GNU time. Each is listed with the tree it ran on. The yield code of those
trees differs only in where a row without parts is refused, in the check
of section 6.3 and in the count of simulations named by a search that
reaches no limit, so every call gives the same figures on the tree of
commit 19fb6a6. The machine has 8 cores and ran other ngspice jobs
throughout, with a load average between 7 and 13.

.. list-table::
   :header-rows: 1
   :widths: 44 9 9 9 10 9 10

   * - Call
     - Tree
     - Limit
     - Samples
     - Simulations
     - Wall time
     - Outcome
   * - ``yield wti_worst --corner sf_cold --method shift --samples 1000 --workers 2``
     - 6f117c1
     - 5 uA
     - 1000
     - 1000
     - 1412.5 s
     - ran
   * - ``yield rsnm_worst --corner sf_hot --method is --samples 1500 --workers 4``
     - 5cdff12
     - 250 mV
     - 1500
     - 1531
     - 1140.6 s
     - ran
   * - ``yield rsnm_worst --corner sf_hot --method shift --samples 1000 --workers 4``
     - e670edb
     - 250 mV
     - 1000
     - 1000
     - 982.4 s
     - ran
   * - ``yield wti_worst --corner sf_cold --method is --samples 1000 --limit 18.5 --workers 2``
     - 3d0704a
     - 18.5 uA
     - 1000
     - 1061
     - 1641.5 s
     - ran
   * - ``yield rsnm_worst --corner sf_hot --method is --samples 800 --limit 355 --workers 4``
     - d7ffc6e
     - 355 mV
     - 800
     - 831
     - 426.4 s
     - ran
   * - ``yield wti_worst --corner sf_cold --method is --samples 1500 --workers 4``
     - 19fb6a6
     - 5 uA
     - 0
     - 179
     - 120.5 s
     - no failure point within 12 sigma

Every call used the default seed of 1000. The WTI call at 5 uA ran once
before on tree d7ffc6e with two workers, took 353.6 s and ended with the
same search and message, which did not yet name its count of simulations.
Three probes ran while the search was built, 4 and 20 samples of RSNM and
10 of WTI, and their files were replaced by the calls above.

6.3 Check against plain Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each importance-sampling estimate was checked once against plain Monte
Carlo of the same drawn shifts at a looser limit, the tenth percentile of
the figure in the plain run rounded toward more failures, 355 mV for RSNM
and 18.5 uA for WTI. There plain Monte Carlo sees 140 and 130 failing
samples of 1000. ``python3 tools/yield_check.py ROW CORNER LIMIT`` reads the
two sample files and gives the estimates of each part, of the cell, which
fails where either part does, and of the sum of the parts, as listed in the
next table. The plain interval is the exact binomial one, or for the sum,
which counts a sample once for each failing part, the normal interval of
that count.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 10 18 10 18

   * - Row
     - Limit
     - Estimate of
     - Plain
     - Plain interval
     - Weighted
     - Weighted interval
   * - rsnm_worst
     - 355 mV
     - upper_left_mv
     - 0.0780
     - 0.0621 to 0.0964
     - 0.0737
     - 0.0627 to 0.0847
   * - rsnm_worst
     - 355 mV
     - lower_right_mv
     - 0.0620
     - 0.0479 to 0.0788
     - 0.0709
     - 0.0601 to 0.0817
   * - rsnm_worst
     - 355 mV
     - cell
     - 0.1400
     - 0.1191 to 0.1631
     - 0.1446
     - 0.1309 to 0.1583
   * - rsnm_worst
     - 355 mV
     - sum of parts
     - 0.1400
     - 0.1185 to 0.1615
     - 0.1446
     - 0.1309 to 0.1583
   * - wti_worst
     - 18.5 uA
     - wti_q_ua
     - 0.0710
     - 0.0559 to 0.0887
     - 0.0656
     - 0.0569 to 0.0742
   * - wti_worst
     - 18.5 uA
     - wti_qb_ua
     - 0.0630
     - 0.0487 to 0.0799
     - 0.0639
     - 0.0554 to 0.0725
   * - wti_worst
     - 18.5 uA
     - cell
     - 0.1300
     - 0.1098 to 0.1524
     - 0.1267
     - 0.1159 to 0.1375
   * - wti_worst
     - 18.5 uA
     - sum of parts
     - 0.1340
     - 0.1122 to 0.1558
     - 0.1295
     - 0.1186 to 0.1405

Every weighted estimate lies inside the plain interval, and every weighted
interval is the narrower, with 800 weighted samples for RSNM and 1000 for
WTI.

6.4 Closed-form check
~~~~~~~~~~~~~~~~~~~~~

The test test_importance.py::test_linear_figure_matches_the_closed_form
runs the same search and mixture on a figure linear in ten normal draws and
its mirror image, with a limit at 4 and at 6 sigma, so that each part fails
with the normal tail at that distance and the cell with twice that. Each
run draws 2000 samples from seed 7 after a search of 31 evaluations. The
estimates are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 16 28 18

   * - Distance
     - Estimate of
     - Exact
     - Weighted
     - Weighted interval
     - Equivalent sigma
   * - 4 sigma
     - one part
     - 3.167e-5
     - 3.349e-5
     - 2.878e-5 to 3.820e-5
     - 3.987
   * - 4 sigma
     - mirror part
     - 3.167e-5
     - 3.499e-5
     - 3.003e-5 to 3.995e-5
     - 3.976
   * - 4 sigma
     - cell
     - 6.334e-5
     - 6.848e-5
     - 6.198e-5 to 7.498e-5
     - 3.814, exact 3.833
   * - 6 sigma
     - one part
     - 9.866e-10
     - 1.030e-9
     - 8.544e-10 to 1.206e-9
     - 5.993
   * - 6 sigma
     - mirror part
     - 9.866e-10
     - 1.113e-9
     - 9.252e-10 to 1.300e-9
     - 5.980
   * - 6 sigma
     - cell
     - 1.973e-9
     - 2.143e-9
     - 1.895e-9 to 2.392e-9
     - 5.873, exact 5.886

Each exact value lies inside its interval. The test
test_proposal_around_one_point_reports_half draws the 6 sigma case around
the failure point of one part alone. Its estimate of the cell is about
half the exact value, and its interval stays under the exact value, as the
mirror region is then never sampled.

6.5 Results
~~~~~~~~~~~

The failure probability of the cell at the worst corner of each row is
listed in the next table. The sample count is that of the weighted draw
and the simulations include those of the search.

.. list-table::
   :header-rows: 1
   :widths: 12 9 14 8 10 12 20 10 14

   * - Row
     - Corner
     - Limit
     - Samples
     - Simulations
     - Failure probability
     - 95% interval
     - Equivalent sigma
     - Sigma interval
   * - rsnm_worst
     - sf_hot
     - at least 250 mV
     - 1500
     - 1531
     - 1.70e-8
     - 1.46e-8 to 1.94e-8
     - 5.52
     - 5.50 to 5.55
   * - wti_worst
     - sf_cold
     - at least 5 uA
     - 0
     - 179
     - none
     - none
     - above 12
     - none

RSNM at sf_hot holds its limit at 5.52 sigma, above the 3.34 sigma that a
16x16 array needs and the 5.20 sigma that a 1-Mbit memory needs for 90% of
arrays to hold no failing cell. About 1.8% of 1-Mbit memories would hold a
cell that fails RSNM there. Each lobe fails with 8.6e-9 and 8.4e-9, whose
sum is the cell's figure, as the two regions do not overlap. A normal tail
fitted to the 1000 plain samples, with a mean of 373.10 mV and a sigma of
16.78 mV, puts the limit 7.34 sigma from the mean. That estimate is 1.8
sigma too optimistic, because the smaller of two lobes has a long tail on
its failing side.

The search for WTI at 5 uA found no failure point within 12 sigma at
sf_cold. Along the direction of least margin the WTI of either side
flattens at about 5.26 uA, 0.26 uA above the limit, at 12 sigma. In six
rounds the search turned its direction by 0.21 to 0.28 rad each time
without reaching the limit. No failure probability is reported, and the
cell holds that limit beyond 12 sigma along every direction searched. The
1000 plain samples, with a mean of 19.993 uA and a sigma of 1.278 uA, put
the limit 11.73 sigma from the mean.

The failure point of each part at the row's limit is listed in the next
table as each device's threshold shift in mV, a positive shift raising the
threshold magnitude.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 8 8 8 8 8 8 8 8 8

   * - Part
     - Distance
     - PL
     - NL
     - PR
     - NR
     - AL
     - AR
     - WOL
     - WIL
     - WOR
     - WIR
   * - upper_left_mv
     - 5.644
     - 21.8
     - -189.2
     - -1.6
     - 73.6
     - -20.7
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - lower_right_mv
     - 5.644
     - -1.6
     - 73.6
     - 21.8
     - -189.2
     - 0.0
     - -20.7
     - 0.0
     - 0.0
     - 0.0
     - 0.0

The upper-left lobe, the cell reading with Q low, fails mostly through a
stronger NL and a weaker NR, with a weaker PL and a stronger AL, and the
lower-right lobe through the mirror image. The write devices take no part,
as the write port is off during a read. The search took one round for each
lobe, with the gradient 0.042 rad off its direction.

6.6 Drawn shifts against the kit's draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test test_shifts.py::test_drawn_shifts_match_the_kits_draw_in_mean_and_sigma
runs the ncurve bench of the extracted cell at tt for 200 samples of the
kit's own mismatch draw, in four banks of 50 instances with seeds 1000 to
1003, and for 200 samples of drawn gate shifts on the nominal models, seed
1000. It holds the WTI of the Q side of the two draws to the 99% sampling
bands of their counts. It passed in 144.2 s on two cores, on the tree that
runs the kit's draw in banks, with the figures listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Figure
     - Kit's draw
     - Drawn shifts
     - Band
   * - mean of wti_q_ua
     - 34.627 uA
     - 34.571 uA
     - difference within 0.577 uA, found 0.056 uA
   * - sigma of wti_q_ua
     - 2.393 uA
     - 2.079 uA
     - ratio within 0.832 to 1.201, found 0.869
