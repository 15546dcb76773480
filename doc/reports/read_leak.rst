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

Every run but that of cm6t was made on the tree of commit c02348b on
2026-12-25, each pinned to one core. The run of cm6t was made on the same
day on the tree of 36f71d2, whose cm6t is sized to the targets of cm10t, on
six cores. The runs and what each gives are listed in the next table.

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

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 16 16 15 15

   * - Corner
     - Read current (uA)
     - Read current sigma (uA)
     - Supply leakage (pA)
     - Supply leakage mean (pA)
     - BL leakage (pA)
     - BLB leakage (pA)
   * - tt
     - 86.718
     - 2.547
     - 14.632
     - 18.266
     - 0.163
     - 0.005
   * - tt_cold
     - 104.022
     - 3.023
     - 1.175
     - 1.183
     - 0.004
     - 0.004
   * - tt_hot
     - 69.728
     - 2.017
     - 2841.515
     - 3182.869
     - 36.560
     - 14.807
   * - ss_cold
     - 87.477
     - 2.643
     - 2.302
     - 2.303
     - 0.004
     - 0.004
   * - ss_hot
     - 57.425
     - 1.719
     - 504.792
     - 584.091
     - 25.526
     - 13.661
   * - ff_cold
     - 122.362
     - 3.408
     - 1.287
     - 1.555
     - 0.005
     - 0.004
   * - ff_hot
     - 83.437
     - 2.325
     - 13556.180
     - 14797.746
     - 58.968
     - 15.114
   * - sf_cold
     - 115.314
     - 3.110
     - 1.162
     - 1.169
     - 0.008
     - 0.004
   * - sf_hot
     - 77.333
     - 2.104
     - 350.286
     - 441.426
     - 95.097
     - 15.129
   * - fs_cold
     - 93.007
     - 2.923
     - 3.828
     - 4.706
     - 0.004
     - 0.004
   * - fs_hot
     - 62.415
     - 1.925
     - 20058.268
     - 21753.216
     - 20.063
     - 13.922

The least read current is 57.425 uA at ss_hot, and its standard deviation
under mismatch lies between 1.7 and 3.4 uA at every corner. The supply
leakage ranges from 1.162 pA at sf_cold to 20058 pA at fs_hot. At tt the off
pull-up PR gives 14.525 pA of it (section 5). The mean supply leakage over
the mismatch samples lies 8% to 26% above the nominal figure at each corner
at 125 C, since the off current grows exponentially with a shift of the
threshold. BLB leaks 13.7 to 15.1 pA at 125 C, against 0.012 pA in cm6t,
whose BLB meets only its access device. The difference flows through the
outer write device WOR into the stacked node SQB.

4 cm6t
------

The figures of cm6t on its schematic netlist, at the sizes of
sizing/cm6t.toml (NL and NR 0.60/0.15 um, AL and AR 0.42/0.40 um, PL and PR
0.42/0.15 um), are listed in the next table. They are the nominal runs of
the characterise command, beside its spread over 40 mismatch samples in one
bank of 40 instances at each corner.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 16 16 15 15

   * - Corner
     - Read current (uA)
     - Read current sigma (uA)
     - Supply leakage (pA)
     - Supply leakage mean (pA)
     - BL leakage (pA)
     - BLB leakage (pA)
   * - tt
     - 86.718
     - 2.215
     - 14.658
     - 17.257
     - 0.168
     - 0.012
   * - tt_cold
     - 104.022
     - 2.630
     - 1.203
     - 1.210
     - 0.012
     - 0.012
   * - tt_hot
     - 69.728
     - 1.754
     - 2818.635
     - 3029.248
     - 20.110
     - 0.012
   * - ss_cold
     - 87.477
     - 2.306
     - 2.330
     - 2.331
     - 0.012
     - 0.012
   * - ss_hot
     - 57.425
     - 1.495
     - 483.063
     - 533.297
     - 11.832
     - 0.012
   * - ff_cold
     - 122.362
     - 2.958
     - 1.315
     - 1.522
     - 0.013
     - 0.012
   * - ff_hot
     - 83.437
     - 2.021
     - 13532.978
     - 14269.498
     - 36.797
     - 0.012
   * - sf_cold
     - 115.314
     - 2.701
     - 1.190
     - 1.192
     - 0.016
     - 0.012
   * - sf_hot
     - 77.333
     - 1.826
     - 327.089
     - 360.028
     - 66.784
     - 0.012
   * - fs_cold
     - 93.007
     - 2.551
     - 3.856
     - 4.511
     - 0.012
     - 0.012
   * - fs_hot
     - 62.426
     - 1.678
     - 20036.250
     - 21060.610
     - 6.013
     - 0.012

cm6t now has the sizes of the six devices that it shares with cm10t, and
its read current equals that of the extracted cm10t within 0.02% at every
corner. Its supply leakage lies between 6.6% below that of cm10t, at
sf_hot, and 2.4% above it, at sf_cold, since the same pull-up PR sets most
of it. Its BLB leakage stays at 0.012 pA at every corner, since BLB meets
only the access device AR, whose drain and source both sit at VDD.

5 Hand checks
-------------

The hand checks of cm10t at tt, on its schematic netlist, are compared with
the benches in the next table, from ``python3 tools/hand_checks.py``. The
same checks run in tests/test_read_leak.py, which fails when the read
current lies more than 20% or a leakage figure more than 10% from its hand
check.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - Bench
     - Hand check
     - Error
   * - iread_ua
     - 86.718
     - 77.618
     - -10.5%
   * - leak_pa
     - 14.677
     - 14.677
     - 0.0%
   * - leak_bl_pa
     - 0.192
     - 0.192
     - 0.0%
   * - leak_blb_pa
     - 0.031
     - 0.031
     - 0.0%

The hand check of the read current solves the series stack of AL and NR
with the project's calibrated model of nfet_01v8 at tt, in which Q settles
at 0.158 V. The model's current lies 10.5% under ngspice's. Its fit is
checked at full drive, while NR here works in its linear region with less
than 0.16 V across it. Twice or half the current would fail the check.

The hand check of the leakage places every device that is off in the held
state alone on ideal sources at its held-state terminal voltages, with the
same GMIN, in a second ngspice run. Each stacked node is placed where the
currents of its two devices balance, SQ at 0.028 V and SQB at 0.044 V. The
supply current is the sum of the currents that these devices draw from VDD
and from QB, which the on pull-up PL feeds, and the current of each bit
line is the sum of the currents that they draw from it. The share of each
device is listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - From VDD and QB (pA)
     - From BL (pA)
     - From BLB (pA)
   * - NL
     - 0.121
     - 0.000
     - 0.000
   * - PR
     - 14.525
     - 0.000
     - 0.000
   * - AL
     - 0.000
     - 0.167
     - 0.000
   * - AR
     - 0.012
     - 0.000
     - 0.012
   * - WOL
     - 0.000
     - 0.025
     - 0.000
   * - WOR
     - 0.000
     - 0.000
     - 0.019
   * - WIR
     - 0.019
     - 0.000
     - 0.000

The sums match the bench to the printed digit. A swapped state would give
the same supply current, since the cell is symmetric, but would exchange
the two bit-line figures, which lie six times apart, so the BL check fails.

6 Previous sizes
----------------

The sizes before the sizing under mismatch, those of commit 804c6d7, had
NL and NR at 0.42/0.15 um and AL and AR at 0.42/0.25 um, with the other
devices as now. A scratch copy of the tree of commit c02348b took those
four sizes into sizing/cm10t.toml, rebuilt its layout, netlist and
testbenches with ``make build/gds/cm10t.gds build/lef/cm10t.lef
build/netlist/cm10t.spice build/benches/cm10t_iread.spice``, and ran the
iread bench at ss_hot after extraction. The read current at ss_hot of both
sizes is given in the next table, beside the full array's least read split
at ss_hot from the report Pattern test of cm10t_array16, section 3.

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

The present sizes read with 13.6% less current at ss_hot, and the full
array's least read split at ss_hot is 31.6% smaller. The split at the sense
instant also depends on the rise of the word line and on the load of the
bit line, which the DC read current leaves out.
