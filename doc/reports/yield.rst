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
