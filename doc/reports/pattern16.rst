.. ============================================================================
..  pattern16.rst   write-and-read pattern of the full cm10t array
.. ============================================================================

Pattern test of cm10t_array16
=============================

1 Run
-----

The pattern bench ran on the extracted cm10t_array16 at every corner of the
specification, outside CI. ``make pattern16`` runs it with ``signoff sim
signoff/cm10t.toml pattern16``, and for these runs each corner was started
on its own with ``signoff sim signoff/cm10t.toml pattern16 --corner CORNER``,
so that no more than five ran at once. The tree was that of commit 72b640f,
the sizer's sizes under mismatch, and the runs were made on 2026-12-25. Each
ngspice process of the full array holds about 4 GB.

The testbench is xschem/tb/cm10t_array16_pattern.sch. It writes the
checkerboard, its inverse, all zeros and all ones of
benches/patterns/cm10t_array16.pattern one interleaved 4-bit word at a time,
with the other twelve columns of the row half-selected and their drivers
driving the complement of their cells' data, and reads every row after
each pattern. Each word line has one row driver for every four columns. A
bit counts as an error when BL - BLB at the sense instant is under 50 mV or
of the wrong sign.

2 Results
---------

The figures of each corner are listed below, as each run printed them. Every
corner reads back all 1,024 bits of its 64 reads right.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - errors
     - read_split_min_mv
     - halfselected
   * - tt
     - 0
     - 246.22
     - 3072
   * - tt_cold
     - 0
     - 301.07
     - 3072
   * - tt_hot
     - 0
     - 189.38
     - 3072
   * - ss_cold
     - 0
     - 192.61
     - 3072
   * - ss_hot
     - 0
     - 113.04
     - 3072
   * - ff_cold
     - 0
     - 421.30
     - 3072
   * - ff_hot
     - 0
     - 271.77
     - 3072
   * - sf_cold
     - 0
     - 346.18
     - 3072
   * - sf_hot
     - 0
     - 230.05
     - 3072
   * - fs_cold
     - 0
     - 246.88
     - 3072
   * - fs_hot
     - 0
     - 149.90
     - 3072

3 Margin
--------

The least split of the full array is 113.04 mV at ss_hot, 63.04 mV over the
50 mV at which a bit counts as an error. It was 165.33 mV at the earlier
sizes, whose read access was 0.42/0.25 um. The read access of these sizes is
0.42/0.40 um, which raises the cell ratio that rsnm_mc needs and lowers the
read current. The sign-off run of the same sizes gives cm10t_array16x4 a
least split of 244.47 mV at tt, 108.33 mV at ss_hot and 416.08 mV at
ff_cold, within 6 mV of the full array at each of those corners. Both
arrays have the same bit-line length, and with one row driver for every four
columns their word lines rise alike, so the width of the array leaves the
read split nearly unchanged.

4 Run times
-----------

The wall time of each corner is listed in the next table. Four or five
corners ran at once beside other simulations on the eight cores of the
machine. The first run of fs_cold was ended by the kernel when the machine
ran out of memory, and the table gives the time of its second run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Corner
     - Wall time (s)
   * - tt
     - 1521
   * - tt_cold
     - 1498
   * - tt_hot
     - 1475
   * - ss_cold
     - 1478
   * - ss_hot
     - 1501
   * - ff_cold
     - 1471
   * - ff_hot
     - 1408
   * - sf_cold
     - 1602
   * - sf_hot
     - 1500
   * - fs_cold
     - 1416
   * - fs_hot
     - 1478
