.. ============================================================================
..  calibration.rst   device models and mismatch table of the sizer
.. ============================================================================

Calibration
===========

1 Commands
----------

Two commands of the ``cutmargin`` tool calibrate the sizer against the kit.
Both run from the project's root and write to build/calib. The next table
lists their arguments.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Command
     - Argument
     - Meaning
   * - ``calibrate``
     - ``--corners tt,ss_hot``
     - Corners to fit, by name. All corners of the limits file by default.
   * - ``calibrate``
     - ``--limits FILE``
     - Limits file that holds the corners, signoff/cm10t.limits.toml by
       default.
   * - ``calibrate``
     - ``--deck FILE``
     - Sweep deck template, benches/calibrate.spice by default.
   * - both
     - ``--workers N``
     - ngspice processes at once. The core count by default.
   * - both
     - ``--reuse``
     - Keep an output that is newer than every input. Without it the
       command always recomputes.
   * - both
     - ``--out FOLDER``
     - Output folder. By default the ``--calibration`` folder of the
       ``cutmargin`` command, which is build/calib.
   * - ``calibrate-mismatch``
     - ``--deck FILE``
     - Mismatch deck template, benches/vt_mismatch.spice by default.

A corner's inputs are the limits file, the deck, the kit's library, global,
FET and process parameter files, and the tool's own sources. Each command
prints its run time and the number of ngspice processes it started. A
failure ends the command with a message that names the file and the cause.

2 Device models
---------------

2.1 Sweeps
~~~~~~~~~~

Each corner runs in one ngspice process, in its own folder
build/calib/run/CORNER. The session loads the kit once and steps through the
sizes with ``alterparam`` and ``reset``. One sweep drives an nfet_01v8 and a
pfet_01v8 at once, the PMOS with all biases inverted, so its currents come
out in source-referred magnitudes. The source is at 0 V and the body at its
own source VB, which holds it at the source or below it. The table below
lists the 20 sweeps of one size, each of 91 points.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Swept
     - Held
     - Use
   * - VGS from 0 V to VDD
     - VDS = VDD
     - Weak to strong inversion in saturation.
   * - VGS from 0 V to VDD
     - VDS = 0.05 V
     - Linear region.
   * - VGS = VDS from 0 V to VDD
     - drain tied to gate
     - The two check points.
   * - VDS from 0 V to VDD
     - VGS = 0, 0.6, 0.9, 1.2 and 1.8 V
     - Output conductance and the current at VGS = 0.
   * - VGS from 0 V to VDD - VSB
     - VSB = 0.45, 0.9 and 1.35 V, VDS = VDD - VSB and 0.05 V
     - Body effect, up to a gate and drain at VDD, as for an access or
       write device whose source is a storage or stack node.
   * - VGS = VDS from 0 V to 0.36 V
     - drain tied to gate
     - Weak inversion at the bias of a cell near its retention supply.
   * - VDS from 0 V to 0.36 V
     - VGS = 0, 0.1, 0.2 and 0.3 V
     - The same region at fixed gates.
   * - VSB from 0 V to VDD
     - VGS = VDS = 0
     - Junction conductance, from the body current of drain and source.

The grid holds W of 0.42, 0.50, 0.63, 0.84, 1.00, 1.26 and 1.68 um and L of 0.15 and
0.25 um for each type.

2.2 Session guards
~~~~~~~~~~~~~~~~~~

A session fails on any log line with "error", "skipped" or "not found". Every
sweep writes its own file, which is removed before the run. After each sweep
the deck echoes the W and L of both devices and the values of the W and L
parameters, and calibrate compares them with the request. It also compares
the gate, drain and body voltages in each file with the requested sweep,
and the temperature of every analysis with the corner.

2.3 Device law
~~~~~~~~~~~~~~

model.drain_current is an EKV interpolation from weak to strong inversion.
The next table lists its parameters. The first six make up the plain law,
and the others default to values that leave it unchanged.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Parameter
     - Meaning
   * - vt0
     - Threshold voltage at VSB = 0 and VDS = 0, in V.
   * - n
     - Slope factor in weak inversion at VSB = 0.
   * - kp
     - Transconductance factor per square, in A/V2.
   * - theta
     - Mobility and velocity degradation with the overdrive, in 1/V.
   * - eta
     - Threshold shift per volt of VDS (DIBL).
   * - lam
     - Channel-length modulation, in 1/V.
   * - bulk
     - Pinch-off factor in strong inversion as a share of n. The
       drain pinches off at (VGS - Vt) / (bulk n), while weak inversion
       keeps the slope n.
   * - gamma
     - Body factor in V^0.5. The threshold rises by
       gamma (sqrt(0.8 V + VSB) - sqrt(0.8 V)), and the slope factor falls by
       gamma / 2 (1 / sqrt(0.8 V) - 1 / sqrt(0.8 V + VSB)).
   * - steep, knee
     - Below the gate drive knee (VGS - Vt, under threshold) the inverse
       slope grows by steep over a width of 0.1 V.
   * - junction
     - Conductance of each drain or source junction to the body, in S. It
       is no part of the channel current.

The steep term serves the pfet_01v8, whose subthreshold swing is about
100 mV per decade at VSG under 0.15 V and 170 mV per decade from 0.3 to
0.6 V at tt. The kit's devices carry no junction areas, so each junction
holds only ngspice's gmin of 1 pS, which at a 0.2 V supply is a fifth of a
pull-down's current. The equations put each junction between its diffusion
and the body of its device.

2.4 Fit
~~~~~~~

Each size of each type is fitted on its own at every corner. The junction
conductance is the slope of the body current of the junction sweep over
VSB, halved for its two junctions. The other parameters are fitted on all
points with drain current, down to VGS = 0, against the channel current plus
the drain junction current, and the fit minimises the error in the
logarithm of the current, so each decade of weak inversion counts as much
as strong inversion. The two check points of the tied sweep carry a weight
of 60. The fit must hold the current within 5% at VGS = VDS = VDD and
within 20% at VGS = VDS = 0.3 V. A miss is written to the corner file and
then fails the command.

The fit has several minima wherever the steepening reaches 0, since the
knee then has no gradient, and a fit from one start stops in a minimum that
the rounding of the host's BLAS kernel chooses. The knee is therefore held
at -1.15, -0.95, -0.75, -0.55 and -0.35 V in turn while the other
parameters are fitted from steep = 0.1, and the fit of least cost is then
freed. Costs within a relative 1e-9 count as equal, and the first such knee
is kept. Every fit runs to a tolerance of 1e-15. The knee lies between
-1.2 and -0.3 V. With a knee in moderate inversion the fit can trade the
strong-inversion parameters for a lower cost in weak inversion, and at
ff_cold nfet_01v8 0.42/0.15 then misses the cell bias of the pull-down at
the write-trip current by -33%. Each process uses one OpenBLAS thread.
``cutmargin calibrate`` on the tree of commit c51badf fitted the eleven
corners in 90 s on eight workers.

2.5 Sizes between the grid
~~~~~~~~~~~~~~~~~~~~~~~~~~

``DeviceTable.current`` evaluates the fits of the surrounding grid sizes at
the requested size and blends the logarithms of their currents bilinearly
in 1/W and 1/L. Neighbouring fits may reach similar curves with different
parameters, and a blend of the parameters could give a curve that neither
fit has. The junction conductance is blended linearly.

2.6 Output
~~~~~~~~~~

build/calib/CORNER.json holds the fitted tables in the format of
model.save_corner. The next table lists the extra entries.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Entry
     - Contents
   * - conditions
     - Process, supply and temperature of the corner.
   * - checks
     - For each type and size, the ngspice current and the relative error
       of the fit at both check points, the RMS error of the fit in the
       natural logarithm of the current, and the counts of fitted and
       dropped points.
   * - check_points, limits
     - The check voltages and their limits.

3 Mismatch table
----------------

3.1 Draws
~~~~~~~~~

benches/vt_mismatch.spice places 200 instances of each size of one device
type at the tt_mm corner with seed 1, at VDS = 0.05 V and VGS = 0.9 V, in one
ngspice process per type. It reads vth, W and L of every instance with one
``show`` command. The instances are written flat, because ngspice expands
nested subcircuits of the kit's devices in a time that grows with the square
of their count.

3.2 Output
~~~~~~~~~~

build/calib/mismatch.json holds, for each type and size, the mean and sigma
of the threshold magnitude in mV and sigma times sqrt(W L) in mV.um. For each
type it adds the least-squares A_VT over all sizes, and the kit's bare
coefficient with the file and line it was read from.

3.3 Interpolation
~~~~~~~~~~~~~~~~~

``MismatchTable.sigma_vt(device, w, l)`` returns sigma(Vt) in mV. It
interpolates sigma times sqrt(W L) bilinearly in 1/W and 1/L and divides by
sqrt(W L), so it returns the table value at every calibrated size. A size
outside the grid is refused.
