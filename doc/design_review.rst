Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported faults they could show. Each was fixed in the plan. A second
reading of the plan against the specification added cases S1 to S5, which were checked here by the
shortest run that shows them. The table gives each case, its severity, the fix, and the test or run
that covers it. A part that is not built yet is said to be so, and its row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 26 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A Mueller-Muller error taken on equalised samples averages to zero once the pre-tap and DFE
       tap have settled, so nothing holds the phase.
     - breaks margin and model rows
     - The detector reads the raw ADC codes with the final decisions, and a lock-phase offset
       register is added.
     - Not built yet: the CDR and the model bench come with the adaptive logic (pending ``cdr``).
   * - R2
     - A wake after exactly 10 us at 100 ppm drifts 8.000 UI and never tests re-acquisition.
     - binding wake row met without its worst case
     - Wake is also run after 10.3125 us and 10.625 us of idle at both signs; LMS is held until the
       CDR settles.
     - Not built yet: the model bench (pending ``model``).
   * - R3
     - A trim whose weight follows overdrive reaches only about 33 mV at ss_cold.
     - breaks comparator offset and trim-range rows
     - Trim from a replica of the input pair, reach of at least 80 mV at the weakest corner, step of
       at most 4 mV at the strongest.
     - Bench ``comparator`` over the 30 lane seeds at every corner (reach on each side, step).
   * - R4
     - A PMOS-input CTLE at 0.2 V common mode leaves its tail in triode on long runs at ss_cold.
     - risk to margin and model rows
     - Ground-referenced chain near 0.12 V, wide pair near 2 uA a fin, passive shelf ahead of the
       pair.
     - Hand check in :doc:`ctle_headroom`; bench ``ctle_dc`` sweeps each input by 150 mV and prints the
       least tail and pair Vsd at every corner (rows ``ctle_tail_headroom`` and
       ``ctle_pair_saturation``).
   * - R5
     - The model misses the clock path's insertion delay and the aperture instant, so its replayed
       phase is off.
     - breaks model agreement
     - The model takes the measured insertion delay at every code and the pad-to-T/H delay.
     - Partly: bench ``interpolator`` prints ``delay_code0_ps`` at every corner, and the lane measures
       the sampling instant at the switch gate. The model and the phase-scan check are not built
       yet (pending ``model``).
   * - R6
     - Interpolator steps are uneven when the I and Q edges are shorter than the phase spacing.
     - breaks the step row at ff
     - I and Q shaped into near sines, cells kept linear.
     - Bench ``interpolator`` over all 128 codes and the wrap at every corner.
   * - R7
     - Long runs through a -3 dB CTLE reach 40 to 50 % over full scale.
     - risk to margin and model rows
     - CTLE DC gain of at most -6.6 dB, the T/H's large-signal response in the model, a clipping line
       in the budget.
     - Bench ``ctle_step`` prints the long-run and peak output at every corner (row
       ``ctle_longrun``). The budget test and the model row are not built yet (pending ``budget``).
   * - R8
     - The CTLE pole with the real load and doubled wire load falls under 6 GHz at ss.
     - risk to margin
     - The pole is budgeted at ss with the real load and doubled wire load.
     - Bench ``ctle_ac`` prints the pole with ``wire`` 1 and 2 at every corner (row ``ctle_pole``).
   * - R9
     - Writing the override registers through the register port costs 340 to 740 bit times a corner
       in the transistor lane.
     - risk to the CI time aim
     - The co-simulation wrapper preloads the registers at reset.
     - ``benches/lane/rx_core_cosim.sv`` deposits ``codes.txt`` at the release of reset, checked by
       ``tests/test_cosim.py``; the CI wall time is recorded in the README.
   * - S1
     - A stuck-at-zero receiver makes the self-synchronising PRBS7 checker predict zeros and count
       no errors.
     - binding PRBS rows met by a dead lane
     - The lane counts errors against the transmitted sequence after one alignment, and the checker
       counts seven zeros in a row as an error and refuses lock.
     - ``tests/test_margin.py`` (stuck-at-zero gives errors) and ``tests/test_rtl.py`` (all-zero
       input counts errors, no lock).
   * - S2
     - Capture of the comparator outputs is proven only with zero clock-tree delay, and the paths
       have no input timing.
     - risk to every PRBS row after layout
     - Each latch's valid window against clk_adc at every corner becomes input delays with
       propagated clocks, and the routed clock latency goes into the lane's capture.
     - Not built yet: the logic has not been through the flow (pending ``capture_timing``).
   * - S3
     - A trim found at zero difference leaves about 7 mV sigma at the outer thresholds, where the
       four input devices run at unequal gm.
     - breaks the comparator offset row
     - The lane's trims are searched, and the offset row is measured, at each comparator's own
       threshold.
     - ``geoflash/trim.py`` and bench ``comparator``. The on-chip calibration path that applies tap
       pair k to the hold nodes is not built yet (pending ``trim_at_threshold``).
   * - S4
     - The calibration short races the comparators, so a trim search follows the data.
     - breaks bring-up with live data
     - In cal the sampling switches are held off and the hold nodes are shorted before the
       comparators fire.
     - Bench ``th_cal`` runs the T/H in cal with PRBS-like data and prints the hold-node difference
       25 ps after each comparator clock (row ``th_cal_residual``). A sub_adc bench in cal is not
       built yet (pending ``sub_adc_cal``).
   * - S5
     - An idle request during the trim search freezes the comparator outputs and corrupts the trims.
     - breaks bring-up and wake
     - The sequencer and its time-outs pause in idle, and an interrupted trim search restarts after
       wake, with logic bench cases that assert idle in every bring-up state.
     - Not built yet: the sequencer (pending ``sequencer``).
