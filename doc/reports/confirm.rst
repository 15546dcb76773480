.. ============================================================================
..  confirm.rst   predictions of both cells at every corner
.. ============================================================================

Full confirm of cm6t and cm10t
==============================

1 Runs
------

The sizer's predictions of both cells were compared with ngspice on their
schematic netlists at every corner of the specification, outside CI, with
``make confirm-full``, which runs ``cutmargin confirm cm6t --samples 200
--pending signoff/pending`` and the same for cm10t. The runs were made on
the tree of commit cc63d75 on 2026-12-24, with three workers each.

The times and process counts of the runs are given in the next table. The
CPU time is that of the ngspice processes and of the tool together.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Cell
     - Wall time (s)
     - CPU time (s)
     - ngspice processes
   * - cm6t
     - 189.9
     - 508.7
     - 48
   * - cm10t
     - 270.8
     - 722.4
     - 48

2 Results
---------

The nominal figures of each cell were run at all seven corners, and the
sigma of each lobe of the hold and read butterflies and the mean minus
3 sigma of the smaller lobe at tt, over 200 mismatch samples. The next table
gives the largest error of each kind of figure over the corners, with the
corner where it arises. A nominal figure agrees when the prediction lies
within 20% of ngspice, and a sample sigma when its ratio to the predicted
sigma lies in the 99% sampling band of 200 samples, 0.872 to 1.130.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Limit
     - cm6t
     - cm10t
   * - hsnm_mv
     - 20%
     - +1.5% at ff_hot
     - +1.5% at ff_hot
   * - rsnm_mv
     - 20%
     - -7.4% at ss_cold
     - -7.4% at ss_cold
   * - drv_mv
     - 20%
     - -6.7% at ff_hot
     - -6.7% at ff_hot
   * - wti_ua
     - 20%
     - -15.3% at ff_cold
     - -14.2% at tt_cold
   * - sigma_hsnm_upper_left_mv
     - sampling band
     - +6.1% at tt
     - +6.1% at tt
   * - sigma_hsnm_lower_right_mv
     - sampling band
     - -2.8% at tt
     - -2.8% at tt
   * - mc_hsnm_mv
     - 20%
     - -0.6% at tt
     - -0.6% at tt
   * - sigma_rsnm_upper_left_mv
     - sampling band
     - -6.5% at tt
     - -6.5% at tt
   * - sigma_rsnm_lower_right_mv
     - sampling band
     - -5.5% at tt
     - -5.5% at tt
   * - mc_rsnm_mv
     - 20%
     - +0.4% at tt
     - +0.4% at tt

Every figure of both cells agrees at every corner, so no agreement row
stands in the pending list. The hold, read and retention figures of the two
cells are equal or nearly so, since the write port of cm10t is off in those
benches and both cells carry the same core devices at the same sizes. The
WTI predictions run low at the cold corners, by up to 15.3%, and this is
the largest error of the runs.
