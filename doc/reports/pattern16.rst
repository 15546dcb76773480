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
so that no more than four ran at once. The tree was that of commit af1aaf0,
the sizer's sizes under the present device law, and the runs were made on
2026-12-24. Each ngspice process of the full array holds about 4 GB.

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

The figures of each corner are listed below. Every corner reads back all
1,024 bits of its 64 reads right.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - errors
     - read_split_min_mv
     - halfselected
   * - tt
     - 0
     - 328.47
     - 3072
   * - tt_cold
     - 0
     - 383.76
     - 3072
   * - tt_hot
     - 0
     - 270.33
     - 3072
   * - ss_cold
     - 0
     - 248.52
     - 3072
   * - ss_hot
     - 0
     - 165.33
     - 3072
   * - ff_cold
     - 0
     - 529.98
     - 3072
   * - ff_hot
     - 0
     - 384.28
     - 3072

3 Margin
--------

The least split of the full array is 165.33 mV at ss_hot, 115.33 mV over
the 50 mV at which a bit counts as an error. The sign-off run of the same
tree gives cm10t_array16x4 a least split of 322.65 mV at tt, 161.05 mV at
ss_hot and 521.62 mV at ff_cold, within 9 mV of the full array at each of
those corners. Both arrays have the same bit-line length, and with one row
driver for every four columns their word lines rise alike, so the width of
the array leaves the read split nearly unchanged.

4 Run times
-----------

The wall time of each corner is listed in the next table. Three or four
corners ran at once beside other simulations on the eight cores of the
machine.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Corner
     - Wall time (s)
   * - tt
     - 2071
   * - tt_cold
     - 1720
   * - tt_hot
     - 1677
   * - ss_cold
     - 2058
   * - ss_hot
     - 1970
   * - ff_cold
     - 1768
   * - ff_hot
     - 1734
