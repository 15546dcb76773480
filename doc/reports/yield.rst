.. ============================================================================
..  yield.rst   mismatch yield of the cm10t bit cell
.. ============================================================================

Mismatch yield of cm10t
=======================

1 Runs
------

Each study ran ``cutmargin yield ROW --corner CORNER --samples N`` on the
extracted cm10t, and ``make yield`` runs the three studies and the
histograms. The cell and its extraction were those of the tree of commit
af1aaf0, and the runs were made on 2026-12-24 with ngspice-45. The seeds
run from the default 1000 upward, one a sample. The changes made in the
tree while the studies ran touched none of the cells, testbenches, layouts
or specification tables that the yield command reads.

The yield command deals the samples of a call into ngspice sessions of one
thread each, one a worker and at most 25 samples a session. A DRV call first
runs one nominal session alone, from whose DRV of 320 mV at ss_hot the
command sets the supply scan of the samples to 470 mV down to 170 mV in
10 mV steps, and a sample whose scan ends at an edge of that window is run
again from 1.8 V down. The RSNM and WTI studies ran with two workers before
the cap of 25 samples a session was set, each in two sessions of 500
samples. The machine has 8 cores and ran other ngspice jobs during the RSNM
and WTI studies, with a load average between 6 and 19, so their wall times
are those of a shared machine.

The calls, in the order they ran, are listed below with their wall times
from GNU time.

.. list-table::
   :header-rows: 1
   :widths: 46 16 12 12 14

   * - Call
     - Seeds
     - Samples
     - Wall time
     - Outcome
   * - ``yield rsnm_worst --corner sf_hot --samples 20 --workers 2``
     - 1000 to 1019
     - 20
     - 27.9 s
     - timing probe
   * - ``yield rsnm_worst --corner sf_hot --samples 1000 --workers 2``
     - 1000 to 1999
     - 1000
     - 1291.4 s
     - ran
   * - ``yield wti_worst --corner sf_cold --samples 1000 --workers 2``
     - 1000 to 1999
     - 1000
     - 325.6 s
     - ran
   * - ``yield drv_ss_hot --corner ss_hot --samples 200 --workers 8``
     - 1000 to 1199
     - 200
     - 509.6 s
     - ran, 10 ngspice processes

The timing probe drew the first 20 samples of the 1000-sample RSNM run, and
that run replaced its sample file. Each RSNM and WTI call started two
ngspice processes. The DRV call started ten, the nominal session, eight
sessions of 25 samples and one session for the sample whose scan ended at
the top of its window.

An earlier DRV call of 200 samples on two workers dealt 100 samples into
each of two sessions, both of which reached the 1800 s wall limit of one
ngspice run with about 75 samples done, so that every sample counted as a
failed run and the command stopped with "0 samples ran, a yield needs at
least 2". The runner now caps a session at 25 samples, and the call above
replaced that one. It ran with the session cap and the second scan of
window edges in the tool, as the tree that carries this report has them.

The study of each row ran at the lowest nominal value among the corners of
the specification and the skewed corners. The nominal values compared are
listed below. Those at the specification corners come from the last
sign-off run. The others come from ``signoff sim signoff/cm10t_crossings.toml
rsnm -j 2 --corner fs_hot,sf_hot,ff_hot_low,ff_hot --out build/yield_probe/rsnm``
and ``signoff sim signoff/cm10t_crossings.toml ncurve -j 2 --corner
sf_cold,fs_cold,ss_cold_low,ss_cold --out build/yield_probe/ncurve``, which
took 6.2 s and 3.1 s. These runs gave 298.56 mV at ff_hot and 20.887 uA at
ss_cold, the same values as the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 18 18 12 12 12 14 14

   * - Row
     - Corner
     - Process
     - Temperature
     - Supply
     - Nominal
     - Run
   * - rsnm_worst
     - ff_hot
     - ff
     - 125 C
     - 1.8 V
     - 298.56 mV
     - sign-off
   * - rsnm_worst
     - fs_hot
     - fs
     - 125 C
     - 1.8 V
     - 372.49 mV
     - signoff sim
   * - rsnm_worst
     - sf_hot
     - sf
     - 125 C
     - 1.8 V
     - 255.00 mV
     - signoff sim
   * - rsnm_worst
     - ff_hot_low
     - ff
     - 125 C
     - 1.62 V
     - 294.48 mV
     - signoff sim
   * - wti_worst
     - ss_cold
     - ss
     - -40 C
     - 1.8 V
     - 20.887 uA
     - sign-off
   * - wti_worst
     - sf_cold
     - sf
     - -40 C
     - 1.8 V
     - 17.310 uA
     - signoff sim
   * - wti_worst
     - fs_cold
     - fs
     - -40 C
     - 1.8 V
     - 34.424 uA
     - signoff sim
   * - wti_worst
     - ss_cold_low
     - ss
     - -40 C
     - 1.62 V
     - 13.584 uA
     - signoff sim

RSNM is lowest at sf_hot, 43.56 mV under the lowest specification corner,
ff_hot, and 5.00 mV over the limit. WTI at the specification supply is
lowest at sf_cold, 3.577 uA under ss_cold, and the WTI study ran there.
The low-supply crossing ss_cold_low gives a lower WTI of 13.584 uA. It is
neither a specification corner nor a skewed process, and no yield study ran
there. The DRV study ran at ss_hot, the one corner of its row.

2 Results
---------

The figures of each study are listed below, as the yield command printed
them. Samples is the count drawn,
failed runs the samples whose run gave no value, and failing samples those
whose value misses the limit. Mean, sigma, least and greatest are
over the samples that ran. The distance is that of the mean from the limit
in sigma, positive on the passing side. The tail is the normal estimate of
the failure probability at that distance, and the counted fraction takes
failed runs and failing samples together over all samples drawn.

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
     - 862
     - 222.57 mV
     - 26.52 mV
     - 114.95 mV
     - 280.95 mV
     - -1.03
     - 0.850
     - 0.862
   * - wti_worst
     - sf_cold
     - at least 5 uA
     - 1000
     - 0
     - 0
     - 17.393 uA
     - 2.235 uA
     - 11.245 uA
     - 39.263 uA
     - 5.55
     - 1.5e-8
     - 0
   * - drv_ss_hot
     - ss_hot
     - at most 700 mV
     - 200
     - 0
     - 0
     - 363.95 mV
     - 45.48 mV
     - 230 mV
     - 520 mV
     - 7.39
     - 7.4e-14
     - 0

3 Discussion
------------

3.1 RSNM at sf_hot
~~~~~~~~~~~~~~~~~~

The cell misses the RSNM limit at sf_hot. Of 1000 samples, 862 fail, and
the counted fraction of 0.862 agrees with the normal tail estimate of
0.850, since the difference of 0.012 is about one standard error of a
1000-sample count, 0.011. The nominal cell passes there by 5.00 mV, but
the mean of the samples lies 32.4 mV below the nominal value. The figure is
the lesser of the two lobes of the butterfly, and mismatch widens one lobe
while it narrows the other. Read again from the butterfly tables of the same
run, the upper-left lobe has a mean of 253.5 mV and a sigma of 41.6 mV, the
lower-right lobe 254.4 mV and 40.1 mV, and the two lobes correlate at
-0.82. The distribution is skewed to the failing side, with a skewness of
-0.74, and 7 samples lie more than 3 sigma below the mean where a normal
distribution would put 1.3. sf_hot is not a corner of the specification,
so the sign-off of rsnm_worst does not see this loss.

3.2 WTI at sf_cold
~~~~~~~~~~~~~~~~~~

No sample of 1000 fails the WTI limit. With 0 failing samples the counted
fraction only bounds the failure probability below about 3/1000, or 0.003,
at 95% confidence, and it can neither confirm nor refute the normal tail
estimate of 1.5e-8 at 5.55 sigma. The least sample, 11.245 uA, lies 2.75
sigma below the mean. The low side is thinner than a normal one, with 13
samples more than 2 sigma below the mean where a normal distribution would
put 22.8, and 1 more than 2.5 sigma below where it would put 6.2. The
greatest sample, seed 1481 at 39.263 uA, lies 9.8 sigma above the mean. Its
N-curve dips to about 39 uA just after the flip near 0.55 V and has a
valley of about 24.6 uA further on, where the other samples have their
minimum. The sample is kept, and it raises the sigma from 2.126 uA to
2.235 uA and lowers the distance from 5.82 to 5.55.

3.3 DRV at ss_hot
~~~~~~~~~~~~~~~~~

No sample of 200 has a DRV over 700 mV. With 0 failing samples the counted
fraction only bounds the failure probability below about 3/200, or 0.015,
at 95% confidence. Seed 1099 was already closed at 470 mV, the top of the
scan window, and its scan from 1.8 V gave a DRV of 520 mV, the greatest of
the study, 3.4 sigma above the mean. Three more samples have a DRV of
470 mV. The mean lies 44 mV above the nominal 320 mV because the scan stops
at the first supply at which one lobe closes, and mismatch narrows one of
the two lobes.

3.4 Distance against array size
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 16x16 array holds 256 cells. At a distance of 6 sigma the normal tail is
9.9e-10 a cell, so 2.5e-7 of 256-cell arrays and 1.0e-3 of 1-Mbit memories
of 1,048,576 cells would hold a failing cell. For 1 array in 1000 to hold a
failing cell, a 256-cell array needs 4.47 sigma and a 1-Mbit memory 6.01
sigma.

The distance of each study against these needs is listed below. The cells
expected to fail are 256 or 1,048,576 times the normal tail.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 20 20 22

   * - Row
     - Corner
     - Distance
     - Failing cells in 256
     - Failing cells in 1 Mbit
     - Reaches 6 sigma
   * - rsnm_worst
     - sf_hot
     - -1.03
     - 217
     - about 890,000
     - no
   * - wti_worst
     - sf_cold
     - 5.55
     - 3.8e-6
     - 0.015
     - no, 0.45 sigma short
   * - drv_ss_hot
     - ss_hot
     - 7.39
     - 1.9e-11
     - 7.7e-8
     - yes

RSNM at sf_hot reaches neither the 4.47 sigma of a 16x16 array nor the 6
sigma of a larger memory, and about 221 of the 256 cells of a 16x16 array
would fail by the count. WTI at sf_cold reaches the need of a 16x16 array
but stays 0.45 sigma short of 6 sigma, and about 1.5% of 1-Mbit memories
would hold a failing cell by the normal estimate. DRV at ss_hot lies 7.39
sigma from its limit, a normal estimate that 200 samples cannot test in
the tail.

3.5 Not run
~~~~~~~~~~~

No yield study ran at ss_cold_low, where WTI is lowest, nor at the
specification corners ff_hot and ss_cold. No HSNM yield study ran. The
cell and its limits are unchanged by this study.

4 Histograms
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

5 Importance sampling
---------------------

5.1 Method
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

5.2 Runs
~~~~~~~~

``make yield-is`` runs the calls of this section in the order of its
Makefile, with the check limits of section 5.3 set there. The calls ran on
2026-12-25 with ngspice-45 on the extracted cm10t at the sizes under
mismatch, in the order listed in the next table with their wall times from
GNU time. Each is listed with the tree it ran on. The yield code of those
trees differs only in where a row without parts is refused, in the check
of section 5.3 and in the count of simulations named by a search that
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

5.3 Check against plain Monte Carlo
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

5.4 Closed-form check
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

5.5 Results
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

5.6 Drawn shifts against the kit's draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test test_shifts.py::test_drawn_shifts_match_the_kits_draw_in_mean_and_sigma
runs the ncurve bench of the extracted cell at tt for 200 samples of the
kit's own mismatch draw, seeds 1000 to 1199, and for 200 samples of drawn
gate shifts on the nominal models, seed 1000. It holds the WTI of the Q
side of the two draws to the 99% sampling bands of their counts. It passed
in 445.7 s on two cores, with the figures listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Figure
     - Kit's draw
     - Drawn shifts
     - Band
   * - mean of wti_q_ua
     - 34.801 uA
     - 34.571 uA
     - difference within 0.555 uA, found 0.229 uA
   * - sigma of wti_q_ua
     - 2.226 uA
     - 2.079 uA
     - ratio within 0.832 to 1.201, found 0.934
