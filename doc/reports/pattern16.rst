.. ============================================================================
..  pattern16.rst   write-and-read pattern of the full cm10t array
.. ============================================================================

Pattern test of cm10t_array16
=============================

1 Run
-----

The pattern bench ran on the extracted cm10t_array16 at every corner of the
specification, outside CI, with ``make pattern16``, which calls ``signoff sim
signoff/cm10t.toml pattern16``. The tree was that of commit 8cfc52e, and the
runs were made on 2026-12-24. Five corners ran together in one call and
took 26 to 28 minutes each. The runs at tt_hot and ff_hot were ended by the
machine for lack of memory, since each ngspice process of the full array
holds about 3 GB, and they were run again two at a time with ``signoff sim
signoff/cm10t.toml pattern16 --corner tt_hot`` and ``--corner ff_hot``, in
19 minutes each.

The testbench is xschem/tb/cm10t_array16_pattern.sch. It writes the
checkerboard, its inverse, all zeros and all ones of
benches/patterns/cm10t_array16.pattern one interleaved 4-bit word at a time,
with the other twelve columns of the row half-selected and their drivers
driving the complement of their cells' data, and reads every row after
each pattern. A bit counts as an error when BL - BLB at the sense instant is
under 50 mV or of the wrong sign.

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
     - 153.18
     - 3072
   * - tt_cold
     - 0
     - 167.16
     - 3072
   * - tt_hot
     - 0
     - 140.07
     - 3072
   * - ss_cold
     - 0
     - 59.89
     - 3072
   * - ss_hot
     - 0
     - 59.19
     - 3072
   * - ff_cold
     - 0
     - 305.27
     - 3072
   * - ff_hot
     - 0
     - 251.41
     - 3072

3 Margin
--------

The least split of the full array is 59.2 mV at ss_hot, 9.2 mV over the
50 mV at which a bit counts as an error, against 202.1 mV on
cm10t_array16x4 at the same corner. Both arrays have the same bit-line
length. The word-line driver of the bench is the same size for both, and on
the full array it drives sixteen cells instead of four, so the word line
rises later and the bit lines have less time to split before the sense
instant, which is fixed in the stimulus. The cell is not the cause, and the
bench's word-line driver was not resized for this run.
