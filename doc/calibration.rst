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
pfet_01v8 at once, the PMOS with both biases inverted, so its currents come
out in source-referred magnitudes. The body is tied to the source. The table
below lists the sweeps of one size, each of 91 points from 0 V to VDD.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Swept
     - Held
     - Use
   * - VGS
     - VDS = VDD
     - Weak to strong inversion in saturation.
   * - VGS
     - VDS = 0.05 V
     - Linear region.
   * - VGS = VDS
     - drain tied to gate
     - The two check points.
   * - VDS
     - VGS = 0.6, 0.9, 1.2 and 1.8 V
     - Output conductance.
   * - VDS
     - VGS = 0
     - Leakage floor, not fitted.

The grid holds W of 0.42, 0.50, 0.63, 0.84, 1.00, 1.26 and 1.68 um and L of 0.15 and
0.25 um for each type.

2.2 Session guards
~~~~~~~~~~~~~~~~~~

A session fails on any log line with "error", "skipped" or "not found". Every
sweep writes its own file, which is removed before the run. After each sweep
the deck echoes the W and L of both devices and the values of the W and L
parameters, and calibrate compares them with the request. It also compares
the voltages in each file with the requested sweep, and the temperature of
every analysis with the corner.

2.3 Fit
~~~~~~~

Each size of each type is fitted on its own at every corner with the model
of model.drain_current. The fit minimises the error in the logarithm of the
current, so each decade of weak inversion counts as much as strong inversion.
Points within ten times the leakage at VGS = 0 are left out, because the
model has no junction or GIDL current. The two check points of the tied
sweep carry a weight of 30. The fit must hold the current within 5% at
VGS = VDS = VDD and within 20% at VGS = VDS = 0.3 V. A miss is written to the
corner file and then fails the command.

2.4 Output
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
