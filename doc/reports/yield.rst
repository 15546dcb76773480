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
