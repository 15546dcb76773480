.. ============================================================================
..  read_leak.rst   read current and hold leakage of cm10t and cm6t
.. ============================================================================

Read current and hold leakage of cm10t
======================================

1 Benches
---------

Two DC testbenches of each cell, drawn by tools/testbenches.py from the
cell's node-pin symbol and its roles, give the read current and the hold
leakage. Both hold the cell at Q = 0 and QB = VDD. A nodeset starts the
operating point in that state and is then released, and the bench fails
without a figure when Q and QB lie less than half the supply apart or the
wrong way round. The testbenches and their figures are listed in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 12 26 30 32

   * - Bench
     - Testbench
     - Lines
     - Figures
   * - iread
     - xschem/tb/CELL_iread.sch
     - WL at VDD, every other word line at VSS, BL and BLB held at VDD
     - iread_ua, the current drawn from BL, and iread_bl_ua and iread_blb_ua
   * - leak
     - xschem/tb/CELL_leak.sch
     - every word line at VSS, BL and BLB held at VDD
     - leak_pa, the current from VDD into the cell's supply pin, and
       leak_bl_pa and leak_blb_pa

The read current is the current of BL, the bit line on the side that
stores 0, through the read access device AL and the pull-down NR in series.
The supply leakage leaves out the bit-line leakage through the closed access
and write devices, which the bench gives apart as leak_bl_pa and
leak_blb_pa. ngspice puts GMIN across every junction, and its default of
1e-12 S adds 1.8 pA at each diffusion that VDD reverse-biases, which would
be most of the figure at -40 C. The leakage testbench therefore sets GMIN
to 1e-15 S.

2 Runs
------

Every run was made on the tree of commit COMMIT on 2026-12-25, each pinned
to one core. The runs and what each gives are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Gives
   * - ``signoff sim signoff/cm10t.toml iread --out build/signoff/sim/iread``
     - read current of the extracted cm10t at every corner, section 3
   * - ``signoff sim signoff/cm10t.toml leak --out build/signoff/sim/leak``
     - leakage of the extracted cm10t at every corner, section 3
   * - ``cutmargin characterise cm10t --benches iread,leak``
     - spread of both over 40 mismatch samples of the extracted cm10t, section 3
   * - ``cutmargin characterise cm6t --benches iread,leak``
     - both figures and their spread on the schematic netlist of cm6t, section 4
   * - ``python3 tools/hand_checks.py``
     - hand checks of cm10t at tt, section 5
   * - ``signoff sim signoff/cm10t.toml iread --corner ss_hot``
     - read current at ss_hot of the previous sizes, in a scratch copy, section 6

``make characterise`` runs the two signoff sim commands of section 3, and
the datasheet reads its figures from their folders.

3 cm10t
-------

The figures of the extracted cm10t at each corner are listed in the next
table, as the iread and leak benches printed them, beside the standard
deviation of the read current and the mean supply leakage over 40 mismatch
samples.

CM10T_TABLE

The least read current is LEAST_READ at LEAST_CORNER. The supply leakage
grows from about 1 pA at -40 C to 20 nA at fs_hot, and nearly all of it at
125 C is the subthreshold current of the off pull-up PR, whose kit model
leaks most at the fs corner. The mean leakage over the mismatch samples
lies above the nominal figure at every hot corner, since the subthreshold
current grows exponentially with the threshold shift. The BLB leakage at
125 C flows through the write stack WOR and WIR into the junctions of SQB,
which settles a few tens of millivolts above VSS.

4 cm6t
------

The figures of cm6t on its schematic netlist, at the sizes of
sizing/cm6t.toml (NL and NR 0.42/0.15 um, AL and AR 0.42/0.33 um), are
listed in the next table. They are the nominal runs of the characterise
command, beside its spread over 40 mismatch samples.

CM6T_TABLE

cm6t reads with about the current of cm10t at every corner, since its
shorter access device offsets its narrower pull-down. Its supply leakage is
that of cm10t within a few percent, both being set by the same pull-up. Its
BLB leakage stays at about 0.012 pA at every corner, since it has no write
stack on BLB.

5 Hand checks
-------------

The hand checks of cm10t at tt, on its schematic netlist, are compared with
the benches in the next table, from ``python3 tools/hand_checks.py``. The
same checks run in tests/test_read_leak.py, which fails when the read
current lies more than 20% or a leakage figure more than 10% from its hand
check.

HAND_TABLE

The hand check of the read current solves the series stack of AL and NR
with the project's calibrated model of nfet_01v8 at tt. Q settles at 0.158 V
in the model, and the model's current lies 10.5% under ngspice's, within
the fitted model's error at these drives. Twice or half the current would
fail the check.

The hand check of the leakage places every device that is off in the held
state alone on ideal sources at its held-state terminal voltages, with the
same GMIN, in a second ngspice run. Each stacked node is placed where the
currents of its two devices balance, SQ at 0.028 V and SQB at 0.044 V. The
supply current is the sum of the currents that these devices draw from VDD
and from QB, which the on pull-up PL feeds, and the current of each bit
line is the sum of the currents that they draw from it. The share of each
device is listed in the next table.

DEVICE_TABLE

The sums match the bench to the printed digit. A swapped state would give
the same supply current, since the cell is symmetric, but would exchange
the two bit-line figures, which lie six times apart, so the BL check fails.

6 Previous sizes
----------------

The sizes before the sizing under mismatch, those of commit 804c6d7, had
NL and NR at 0.42/0.15 um and AL and AR at 0.42/0.25 um, with the other
devices as now. A scratch copy of the tree of commit COMMIT took those
four sizes into sizing/cm10t.toml, rebuilt its layout, netlist and
testbenches with ``make build/gds/cm10t.gds build/netlist/cm10t.spice
build/benches/cm10t_iread.spice``, and ran the iread bench at ss_hot after
extraction. The read current at ss_hot of both sizes is given in the next
table, beside the full array's least read split at ss_hot from the report
Pattern test of cm10t_array16, section 3.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 27 27

   * - Sizes
     - NL, NR (um)
     - AL, AR (um)
     - Read current at ss_hot (uA)
     - Least read split at ss_hot (mV)
   * - present
     - 0.60/0.15
     - 0.42/0.40
     - 57.425
     - 113.04
   * - previous
     - 0.42/0.15
     - 0.42/0.25
     - 66.468
     - 165.33

The present sizes read with 13.6% less current at ss_hot. The least read
split of the full array falls by 31.6%, more than the current, because the
split at the sense instant also follows the slower rise of the word line
through the longer access devices.
