.. ============================================================================
..  crossings.rst   cm10t at the crossings of its corner ranges
.. ============================================================================

Crossing study of cm10t
=======================

1 Runs
------

Each bench ran on the extracted cells at each crossing corner of
signoff/cm10t_crossings.toml with ``python3 tools/crossings.py run``, which
calls ``signoff sim signoff/cm10t_crossings.toml BENCH --corner CORNER``,
on the tree of commit af1aaf0, on 2026-12-24. This report was
written from those runs by ``python3 tools/crossings.py report``.

2 Results
---------

The next table gives each figure that a specification row judges, at each
crossing, against that row's limit. A row that names fewer corners is
still held to its limit here, since a crossing lies inside the ranges. A
row over mismatch samples takes the value that signoff sim judged over its
samples, and its statistic follows the figure's name.

.. list-table::
   :header-rows: 1
   :widths: 14 18 16 20 14 18

   * - Bench
     - Corner
     - Row
     - Figure
     - Limit
     - Value
   * - hsnm
     - sf_cold
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 649.07, met
   * - hsnm
     - sf_cold
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 533.831, met
   * - hsnm
     - sf_hot
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 629.64, met
   * - hsnm
     - sf_hot
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 512.458, met
   * - hsnm
     - fs_cold
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 771.1, met
   * - hsnm
     - fs_cold
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 683.556, met
   * - hsnm
     - fs_hot
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 676.88, met
   * - hsnm
     - fs_hot
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 587.142, met
   * - hsnm
     - ff_hot_low
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 595.47, met
   * - hsnm
     - ff_hot_low
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 492.485, met
   * - hsnm
     - ss_cold_low
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 713.72, met
   * - hsnm
     - ss_cold_low
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 616.37, met
   * - hsnm
     - ss_hot_rc_low
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 707.97, met
   * - hsnm
     - ss_hot_rc_low
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 607.281, met
   * - hsnm
     - ss_hot_rc_high
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 707.97, met
   * - hsnm
     - ss_hot_rc_high
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 607.281, met
   * - hsnm
     - ff_cold_rc_low
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 717.54, met
   * - hsnm
     - ff_cold_rc_low
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 598.61, met
   * - hsnm
     - ff_cold_rc_high
     - hsnm_tt
     - hsnm_mv
     - at least 450
     - 717.54, met
   * - hsnm
     - ff_cold_rc_high
     - hsnm_mc
     - hsnm_mv, 3sigma
     - at least 250
     - 598.61, met
   * - rsnm
     - sf_cold
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 275.16, met
   * - rsnm
     - sf_hot
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 255, met
   * - rsnm
     - fs_cold
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 398.84, met
   * - rsnm
     - fs_hot
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 372.49, met
   * - rsnm
     - ff_hot_low
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 294.48, met
   * - rsnm
     - ss_cold_low
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 328.28, met
   * - rsnm
     - ss_hot_rc_low
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 334.05, met
   * - rsnm
     - ss_hot_rc_high
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 334.05, met
   * - rsnm
     - ff_cold_rc_low
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 325.54, met
   * - rsnm
     - ff_cold_rc_high
     - rsnm_worst
     - rsnm_mv
     - at least 250
     - 325.54, met
   * - ncurve
     - sf_cold
     - wti_worst
     - wti_ua
     - at least 5
     - 17.31, met
   * - ncurve
     - sf_hot
     - wti_worst
     - wti_ua
     - at least 5
     - 27.352, met
   * - ncurve
     - fs_cold
     - wti_worst
     - wti_ua
     - at least 5
     - 34.424, met
   * - ncurve
     - fs_hot
     - wti_worst
     - wti_ua
     - at least 5
     - 39.781, met
   * - ncurve
     - ff_hot_low
     - wti_worst
     - wti_ua
     - at least 5
     - 32.34, met
   * - ncurve
     - ss_cold_low
     - wti_worst
     - wti_ua
     - at least 5
     - 13.584, met
   * - ncurve
     - ss_hot_rc_low
     - wti_worst
     - wti_ua
     - at least 5
     - 27.653, met
   * - ncurve
     - ss_hot_rc_high
     - wti_worst
     - wti_ua
     - at least 5
     - 27.653, met
   * - ncurve
     - ff_cold_rc_low
     - wti_worst
     - wti_ua
     - at least 5
     - 33.078, met
   * - ncurve
     - ff_cold_rc_high
     - wti_worst
     - wti_ua
     - at least 5
     - 33.078, met
   * - drv
     - sf_cold
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 380, met
   * - drv
     - sf_hot
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 100, met
   * - drv
     - fs_cold
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 150, met
   * - drv
     - fs_hot
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 500, met
   * - drv
     - ff_hot_low
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 300, met
   * - drv
     - ss_cold_low
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 330, met
   * - drv
     - ss_hot_rc_low
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 320, met
   * - drv
     - ss_hot_rc_high
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 320, met
   * - drv
     - ff_cold_rc_low
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 140, met
   * - drv
     - ff_cold_rc_high
     - drv_ss_hot
     - drv_mv
     - at most 700
     - 140, met
   * - halfsel
     - sf_cold
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - sf_hot
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - fs_cold
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - fs_hot
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - ff_hot_low
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - ss_cold_low
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - ss_hot_rc_low
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - ss_hot_rc_high
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - ff_cold_rc_low
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - halfsel
     - ff_cold_rc_high
     - halfselect
     - disturbed
     - at most 0
     - 0, met
   * - pattern
     - sf_cold
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - sf_hot
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - fs_cold
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - fs_hot
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - ff_hot_low
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - ss_cold_low
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - ss_hot_rc_low
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - ss_hot_rc_high
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - ff_cold_rc_low
     - pattern
     - errors
     - at most 0
     - 0, met
   * - pattern
     - ff_cold_rc_high
     - pattern
     - errors
     - at most 0
     - 0, met

3 Findings
----------

Every bench meets every row at every crossing.

The next table gives, for each row, the crossing where its figure lies
nearest the limit, the least value of a minimum and the greatest of a
maximum.

.. list-table::
   :header-rows: 1
   :widths: 20 24 24 32

   * - Row
     - Crossing
     - Value
     - Limit
   * - hsnm_tt
     - ff_hot_low
     - 595.47 mV
     - at least 450 mV
   * - hsnm_mc
     - ff_hot_low
     - 492.485 mV
     - at least 250 mV
   * - rsnm_worst
     - sf_hot
     - 255 mV
     - at least 250 mV
   * - wti_worst
     - ss_cold_low
     - 13.584 uA
     - at least 5 uA
   * - drv_ss_hot
     - fs_hot
     - 500 mV
     - at most 700 mV
   * - halfselect
     - every crossing
     - 0 cells
     - at most 0 cells
   * - pattern
     - every crossing
     - 0 bits
     - at most 0 bits

The crossings ss_hot_rc_high and ss_hot_rc_low, which differ only in their
passive corner, give the same figures at every bench.

The crossings ff_cold_rc_high and ff_cold_rc_low, which differ only in their
passive corner, give the same figures at every bench.

The extracted netlists carry their parasitics as fixed capacitors, and the
cells hold no resistor or capacitor device of the PDK, so the PDK's passive
corners leave the simulated circuit unchanged.

4 Run
-----

The figures of the run of section 1 are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Wall time
     - 27 min 33 s
   * - signoff sim processes
     - 60, for 6 benches at 10 crossings
   * - Processes at once
     - 2, each given one core
   * - Processes with a nonzero exit status
     - 0
   * - Processes with no recorded exit status
     - 0
