Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported faults they could show. Each was fixed in the plan. A second
reading of the plan against the specification added cases S1 to S5, which were checked here by the
shortest run that shows them. A review of the first lane and of the plan's changes added R10 to
R15. The table gives each case, its severity, the fix, and the test or run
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
     - Built in the logic: ``rtl/cdr.sv`` takes the detector on the raw codes with the final
       decisions. ``tests/test_rtl.py`` checks the detector's sign on a pulse sampled early and
       late, the lock offset and the loop at +-100 ppm. Bench ``logic`` adapts every tap for 200 us
       after CDR acquire on the model at 0 and +-100 ppm with the tt parameters and holds the
       phase within 4 codes. On a steeper synthetic pulse the phase wanders 4.8 to 5.5 codes,
       a listed miss of the same bench (:doc:`failures`, phase wander on a steep pulse).
   * - R2
     - A wake after exactly 10 us at 100 ppm drifts 8.000 UI and never tests re-acquisition.
     - binding wake row met without its worst case
     - Wake is also run after 10.3125 us and 10.625 us of idle at both signs; LMS is held until the
       CDR settles.
     - The hold of LMS after wake is built and checked in ``tests/test_rtl.py`` (bring-up testbench,
       idle in every state). Bench ``model`` runs the six wakes at every corner and prints the worst
       as ``wake_us``, and the model asserts that no weight moves after wake before the CDR
       settles; bench ``logic`` repeats them on the tt parameters.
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
     - Partly: ``geoflash.clocks.aperture_delays`` times the aperture at the T/H switch gate at
       every code (bench ``interpolator`` prints its figures), the pulse deck of the lane gives
       the delay from the pad to the T/H input, and the lane picks its code from both. The model
       bench measures both at every code and corner (``geoflash.blocks``) and samples at them. The
       lane scans the eye at the T/H input over every code's instants in its own waveform and in
       the model (row ``phase_scan``, CI run of 511adf4): widest codes 1, 2, 6, 1 and 0 apart at
       tt, ss_hot, ss_cold, ff_hot and ff_cold, a miss at ss_cold (pending ``phase_scan``). It
       checks the model's pulse timing; the aperture of the transistor track-and-holds at other
       codes than the lane's is not scanned (pending ``model``).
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
       ``ctle_longrun``). The model maps its linear value through the clip curve measured at the
       corner, and the budget (``budget/``, ``tests/test_budget.py``) has a clipping line and the
       long-run level, printed by bench ``model`` at every corner. The model-against-lane row is
       not met yet (pending ``model_agreement``).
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
   * - R10
     - At ff_cold the lane stops on a time step too small at 44.2 ns.
     - binding PRBS, bits and margin rows unmeasured at one corner
     - Newton fails on a step that runs into a comparator's evaluation edge and the retries collapse.
       The lane, pulse and trim decks take a largest step of 1.5 ps at the fast corners.
     - :doc:`lane_attempts` (attempts 3 and 4) and the lane at ff_cold in CI.
   * - R11
     - The first lane cost about 4 CPU s a bit with its probe run, and CI outgrew a slower host.
     - CI fails on a slower host
     - No probe run: the pulse response comes from a deck of the front end, the sampling instant
       from the aperture delays. The lane compares 16 words, the trim trials take one decision,
       and the lane deck runs at reltol 2e-3.
     - ``make lane-cost`` and the CPU table of the README; the runs, three attempts and the
       analysis are in :doc:`ci_cost`. The 1.5 CPU s a bit and the 180 CPU minutes are not met
       (pending ``ci_cost``).
   * - R12
     - ck_a runs 33 % to 70 % over the corners, and both T/H switches can be on at once.
     - model agreement, T/H settling and pedestal rows judged on clocks the lane does not have
     - A slow duty loop steers the clock driver's preamplifier, and each T/H switch gate is a NOR
       that also takes the other T/H's gate.
     - Bench ``interpolator`` prints the duty of ck_a and ck_b at every corner (rows ``duty_a`` and
       ``duty_b``); bench ``track_hold`` prints break-before-make and settling at 45 % and 55 %
       duty (rows ``th_break_before_make_duty45`` to ``th_settling_duty55``).
   * - R13
     - In cal every comparator sees zero difference.
     - comparator offset row and lane codes not from the logic
     - In cal the ladder stays live and a one-hot cal_sel ties the hold nodes to tap pair k.
     - Benches ``ref_ladder`` (row ``ladder_cal_tap``), ``th_cal`` and ``sub_adc_cal``. The
       comparator bench with the procedure's trims is not built yet (pending
       ``trim_at_threshold``).
   * - R14
     - The ones count hides comparator k whenever an untrimmed neighbour is wrong.
     - bring-up, trimmed offset and margin rows
     - adc_capture gives the raw output of comparator k as a word in cal, and each trial votes after
       the capture latency plus one word.
     - ``tests/test_rtl.py`` trims known thresholds with neighbours 30 mV off either way and a
       comparator beyond the range (trim_fail, time-out). Bench ``logic`` repeats both around the
       model, and bench ``model`` brings the link up at every corner on the 30 comparators measured
       with the lane's seeds, with no trim failure.
   * - R15
     - The interpolator bench times ck_a at wire 2, not the aperture at the lane's wire setting.
     - model agreement
     - The insertion delay is taken where the T/H switch gate falls through the hold node plus Vth,
       driven through the T/H's own gate logic with the sub-ADC clock loads and the lane's wire.
     - ``geoflash.clocks.aperture_delays``, called by the lane at every fourth code and by bench
       ``interpolator`` at every code. Row ``model_agreement`` (the lane with the logic's codes
       against the model's replay on the same bits) is met at every corner in the CI run of
       511adf4, 4.80 to 16.62 % against 20 (:doc:`model`).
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
     - The cal path to tap pair k is built in the T/H and the sequencer walks cal_sel over the 15
       comparators (``tests/test_rtl.py``, trim of known thresholds with wrong neighbours). Bench
       ``ref_ladder`` prints the hold-node error against every tap pair in cal (row
       ``ladder_cal_tap``). The comparator bench still trims through the comparator inputs at each
       comparator's own threshold, not yet through the procedure (pending ``trim_at_threshold``).
   * - S4
     - The calibration short races the comparators, so a trim search follows the data.
     - breaks bring-up with live data
     - In cal the sampling switches are held off and the hold nodes are tied to tap pair k of the
       live ladder.
     -  Bench ``th_cal`` prints the
       hold-node error against tap pair k with live data at the other sub-ADC (row
       ``th_cal_residual``), and bench ``sub_adc_cal`` runs a sub-ADC with its 15 comparators in
       cal with PRBS7 at its input for k = 0, 7 and 14 (row ``sub_adc_cal_error``).
   * - S5
     - An idle request during the trim search freezes the comparator outputs and corrupts the trims.
     - breaks bring-up and wake
     - The sequencer and its time-outs pause in idle, and an interrupted trim search restarts after
       wake, with logic bench cases that assert idle in every bring-up state.
     - Built in the sequencer: ``tests/test_rtl.py`` asserts idle in every bring-up state and
       checks that the trims come out right after the restart. Bench ``logic`` asserts idle two
       words into each of the six states around the model and checks the trims against a clean
       search.
