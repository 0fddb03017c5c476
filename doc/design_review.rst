Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported faults they could show. Each was fixed in the plan. A second
reading of the plan against the specification added cases S1 to S5, which were checked here by the
shortest run that shows them. A review of the first lane and of the plan's changes added R10 to R16,
a review of the trained lane and of the plan's simulation budget added R17 to R23, and a review of
the routed logic added R24 to R36, of which R27 to R31 stand with the flow's place in CI and its
power. A review of the plan's modes added R37 to R42, of which R39 is built here, and a second CI
run of the release added R43 to R47. The table
gives each case, its severity, the fix, and the test or run that covers it. A part that is not
built yet is said to be so, and its row stands in ``signoff/pending``.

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
     - Bench ``comparator`` over the 30 lane seeds at every corner (reach on each side, step): in
       the CI run of 26713e3 the shorter side, measured from the balance code, reaches 81 mV at
       ss_hot and ss_cold and 87 mV at the others, and the steeper side's mean step is 3.44 to
       3.89 mV (row ``comparator_trim_step``, at most 4 mV).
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
     - ``geoflash.clocks.aperture_delays`` times the aperture at the T/H switch gate at every
       code (bench ``interpolator`` prints its figures), the pulse deck gives the delay from the
       pad to the T/H input, and the model bench and the lane measure both at every code and corner
       (``geoflash.blocks``). The lane's phase scan (R18) holds the transistor track-and-holds at
       five codes around the model's widest code within 16 codes of the lane's, and finds the
       widest eye against the model's held values at the same codes (row ``phase_scan``, 0.80,
       1.67, 0.63, 1.88 and 0.24 codes apart at tt, ss_hot, ss_cold, ff_hot and ff_cold in the CI
       run of f97a9ff, limit 4). The waveform scan of the CI run of 511adf4 had
       missed at ss_cold (6 codes) and is gone.
   * - R6
     - Interpolator steps are uneven when the I and Q edges are shorter than the phase spacing.
     - breaks the step row at ff
     - I and Q shaped into near sines, cells kept linear. The interpolator is written by hand
       around one unit cell of 7 devices, and rx_core drives each cell's select and the phase signs
       with their complements from flip-flops.
     - Bench ``interpolator`` over all 128 codes and the wrap at every corner: largest step 2.13
       to 2.67 ps, smallest 0.81 to 1.53 ps, span 248.1 to 248.9 ps and duty 49.5 to 50.5 % in the
       CI run of f97a9ff. ``tests/test_rtl.py`` checks rx_core's controls against
       ``geoflash.clocks.code_controls`` for all 128 codes.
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
       With the doubled loads as the signed-off setting, the pole is 8.07 GHz at tt and 6.42 GHz
       at ss_hot, the corner of least room, in the runs of commit 28b8424.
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
     - ``make lane-cost`` and the CPU table of the README; the runs, the attempts and the
       analysis are in :doc:`ci_cost`. The CI run of fd7874b spent 418 CPU minutes against the
       aim of 180 (pending ``ci_cost``).
   * - R12
     - ck_a runs 33 % to 70 % over the corners, and both T/H switches can be on at once.
     - model agreement, T/H settling and pedestal rows judged on clocks the lane does not have
     - A slow duty loop steers the clock driver's preamplifier, and each T/H switch gate is a NOR
       that also takes the other T/H's gate.
     - Bench ``interpolator`` prints the duty of ck_a and ck_b at every corner (rows ``duty_a`` and
       ``duty_b``); bench ``track_hold`` prints break-before-make and settling at 45 % and 55 %
       duty (rows ``th_break_before_make_duty45`` to ``th_settling_duty55``). With the doubled
       loads, in the runs of commit 28b8424, the duty of ck_a is 49.9 % at tt and 49.5 % at
       ss_hot, break-before-make at 55 % duty 6.80 ps at tt and 4.99 ps at ff_cold, and the
       settling error at 45 % duty 0.33 mV at tt and 1.51 mV at ss_hot.
   * - R13
     - In cal every comparator sees zero difference.
     - comparator offset row and lane codes not from the logic
     - In cal the ladder stays live and a one-hot cal_sel ties the hold nodes to tap pair k.
     - Benches ``ref_ladder`` (row ``ladder_cal_tap``), ``th_cal`` and ``sub_adc_cal``. The
       comparator bench trims by the sequencer's own search at each comparator's own threshold
       (R20), applied at the comparator's inputs. The cal path adds to that threshold the
       hold-node error against tap pair k, which bench ``sub_adc_cal`` measures with the 15
       comparators clocked and kicking back (row ``sub_adc_cal_error``, at most 1 mV at every
       corner). The two parts are measured apart, and no one deck trims through the cal path.
       With the doubled loads, in the runs of commit 28b8424, ``sub_adc_cal_error`` is 0.19 mV at
       tt and 0.59 mV at ss_hot, and ``ladder_cal_tap`` 0.001 mV at tt and 0.031 mV at ff_hot.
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
       The interpolator bench, the model bench and the lane take one wire setting,
       ``geoflash.wires.WIRE`` (2), which only signoff's ``--at wire=1`` changes.
     - ``geoflash.clocks.aperture_delays``, called by the lane at every fourth code and by bench
       ``interpolator`` at every code. Row ``model_agreement`` (the lane with the logic's codes
       against the model's replay on the same bits) is met at every corner in the CI run of
       511adf4, 4.80 to 16.62 % against 20 (:doc:`model`). With the doubled loads the lane met
       every row at tt and at ff_hot, its corner of least room, in the runs of commit 28b8424:
       0 errors in 255 bits, worst-bit margin 66.4 and 36.4 mV, model agreement 0 and 3.86 %, and
       the phase scan's widest eye 1.16 and 1.85 codes from the model's.
   * - R16
     - Each comparator's trim is two R-2R ladders of 1 and 2 Mohm, about 60 Mohm, which no layout
       could hold.
     - the comparator could not be built as drawn
     - One R-2R ladder of 150 and 300 kohm on the side-a replica gate, from 0.080 to 0.173 V, and a
       divider at 0.12 V on the side-b one, 3.20 Mohm a comparator, with no trim-bit inverters.
     - ``tests/test_lane.py`` fails any comparator resistor of 1 Mohm or more and checks the
       ladder's levels and balance code. Rows ``comparator_offset`` (2.5 to 4.5 mV) and
       ``comparator_trim_range`` (81 mV at least on the shorter side) in the CI run of 26713e3
       (:doc:`datasheet`).
   * - R17
     - CI spends its CPU on what it simulates: lane decks of 46 ns for 32 ns of counted bits, an
       aperture scan of 2.5 periods a code three times a corner, and offset searches that rerun a
       deck for every step.
     - every later landing
     - A simulation budget by bench and block group; a lane deck of at most 36 ns; every offset
       search inside one transient; code steps placed between the interpolator's crossings.
     - The offsets come from a successive approximation that a d_cosim state machine runs inside
       one transient (``geoflash.trim.measure_offsets``; ``tests/test_trim.py`` reads the lane's
       planted mismatch on two comparators back within one step, both signs). The aperture and
       interpolator decks hold a code 1.5 to 2 crossings, boundary codes longer, and print their
       settling (``code_settle_ps``, ``boundary_settle_ps``). The lane deck runs at most 36 ns.
       With the comparator of 27 devices and the interpolator written by hand, the block-group
       decks at tt print 3.69 CPU s a simulated ns for the 30 comparators and 1.12 for the
       interpolator and clock driver, against budgets of 15 and 6. The capture bench finds its
       thresholds inside its one deck by the same kind of state machine
       (``tests/test_capture.py`` reads planted thresholds back within the last step, both signs),
       and the lane and model benches share one measurement of the blocks a corner
       (``tests/test_blocks.py``). CI's CPU by bench is in the README, from the CI run of c387139
       on a machine of the CI host's kind: 252 CPU minutes against 180, 2677 s of wall time on 8
       cores (pending ``ci_cost``).
   * - R18
     - The R5 scan samples the lane's own waveform at the instants of other codes, so its miss at
       ss_cold cannot be told from the method's error.
     - model agreement of the phase unproven
     - Held values of the transistor track-and-holds at a set of codes against the model's held
       values at the same codes.
     - ``geoflash.phase_scan``: five codes four apart around the lane's code, two isolated pulses a
       code, both track-and-holds clocked by the real interpolator and clock driver, the widest eye
       of each side from a least-squares parabola. The lane runs it beside its deck (row
       ``phase_scan``, 0.69, 2.35, 0.56, 2.12 and 1.14 codes at tt, ss_hot, ss_cold, ff_hot and ff_cold in the CI run of
       fd7874b); ``tests/test_phase_scan.py`` holds the estimator's known answers.
   * - R19
     - On a fresh clone ``make test`` and ``make lane`` stopped for want of the virtual
       environment, and ``make wire-study`` named a missing script.
     - the README's commands do not set up
     - The Makefile makes ``build/venv`` before every target that needs it, CI calls ``make``, and
       the wire-study target runs ``tools/wire_study.py`` on its two runs.
     - CI in a fresh clone with an empty HOME runs ``make build`` and ``make test``.
       ``tests/test_wire_study.py`` holds the study script's known answers and fails it on a
       missing or garbled run.
   * - R20
     - The comparator bench trims through its own search, not the sequencer's procedure.
     - comparator offset row judged on another procedure
     - The bench runs the sequencer's search, and a test shows both give the same codes on one
       decision function.
     - The comparator bench runs the sequencer's search on its 30 comparators inside one
       transient of 26.4 ns: the trim bits change every 19 clk_adc cycles, at the first rising edge
       after a trial's last vote where the sequencer waits 32, most significant bit first, and each
       trial votes a majority of five on sub-ADC A's evaluations 10 to 17 after the change and B's
       10.5 to 17.5, the decisions that adc_capture hands the sequencer. The shorter trial leaves
       each step less time to settle from the one before, and row ``comparator_trim_settle``
       (R23) bounds what is left. ``tests/cases/trim_sequencer_tb.sv`` (run by
       ``tests/test_trim.py``) runs rx_core and the bench's search on 30 behavioural comparators
       whose trim nodes lag by 1.9 ns, with offsets of both signs placed where a vote one cycle
       early or late, or a bench trial one cycle shorter or longer, ends on another code, and one
       beyond each end of the range. Each gives the codes of that lag with its own trial length.
       They agree on every code and end-of-range flag but those of two comparators of each
       sub-ADC, placed where the 1.9 ns lag changes the code between trials of 19 and 32 cycles.
       The threshold is applied at the comparator inputs, and the cal path's own error is row
       ``sub_adc_cal_error`` (R13).
   * - R21
     - Five lane decks cost 5.7 times the tt rate with the fast corners' 1.5 ps step, so the first
       budget could not close.
     - the 180-minute aim could not close
     - The budget is repriced with the corner mix.
     - The README's CPU table from the CI run of f97a9ff, line by line against the budget: every
       line within it but the comparator bench's, 14.8 against 12 CPU minutes. In the CI run of
       100ac59 every line is within it (comparator bench 9.3), and CI took 61 CPU minutes. On a
       machine of the CI host's kind, four to five times slower at ngspice, the CI run of 26713e3
       took 315 CPU minutes: the comparator bench (55.7 against 12), the model bench (20.4
       against 15) and the capture bench, which the budget does not hold (102.9), are over, so
       the aim is not met there (:doc:`ci_cost`).
   * - R22
     - A deck that ends at the capture of the last counted sample leaves that bit's pre-cursor tap
       to the flush.
     - PRBS, margin and agreement rows depend on filler
     - The deck ends after the sample that follows the last counted one, and rx_core is replayed
       from reset in Icarus on the recorded captures with unknown inputs after the last one.
     - ``tests/test_cosim.py`` checks that the replay of a record cut short gives the words of a
       co-simulation run to the end, and that a counted word that touches an unknown input fails;
       the lane rows at every corner in the CI run of fd7874b.
   * - R23
     - The lane's trims start at code 0, and each trim node settles with a time constant of 1.4 to
       1.9 ns, so a 16-code trial is still about 2.5 mV off when the sequencer votes.
     - margin and agreement at the first words; calibration residual not modelled
     - The lane starts every trim node at its preloaded code, and the trim is rebuilt to settle
       within 0.5 mV before the first voted decision, 2.5 ns after the trial's clk_word edge.
     - Row ``comparator_trim_settle``: the comparator bench steps every comparator's trim bits by
       16 codes, clocked, and reads the replica gates against a copy held at the final code one
       evaluation ahead of the vote (``geoflash.trim.trim_settling``, known answers in
       ``tests/test_trim_settle.py``), 0.034 mV at most over the corners in the CI run of
       f97a9ff. ``geoflash.lane.trim_conditions`` writes the initial conditions from the ladder,
       and the lane rows are met at every corner there with decks of 35.8 to 36.0 ns.
   * - R24
     - The ones count of each thermometer word is a tree five full adders deep between two clk_adc
       registers, about 420 ps at the slow corner on RVT cells against a 250 ps period.
     - flow setup rows at slow and fast
     - The clk_adc domain holds registers only. The raw words go through the demux, the count and
       the cal readback are formed in the 1 ns crossing to clk_word, and the logic maps to the LVT
       cells.
     - ``tests/test_rtl.py`` runs the capture beside a reference copy of the module it replaced,
       two seeds of 20 000 words with idle and cal_sel changes, and shows that the comparison
       catches three planted slips. Routed runs in :doc:`flow`. A formal proof of the two captures
       did not close (pdr gave no answer in 25 minutes, induction at depth 80 failed its step).
   * - R25
     - The trims, cal controls, interpolator controls and clock enables were held to 250 ps after
       a clk_adc edge that clk_word reaches 0.63 ns late, and the interpolator's sign and select
       bits could straddle a clock edge.
     - flow setup rows; a clock glitch at a quadrant crossing
     - Trims, cal_en, cal_sel and the clock enables are levels with a whole word, and the
       sequencer votes six words after a trial. pi_sign, pi_signb, pi_sel and pi_selb are clk_adc
       registers loaded on the edge of the next rising clk_word edge, held to settle within the
       clk_adc period after it.
     - ``tests/test_rtl.py`` shows the code loading eight clk_adc periods after the register
       moves, on a clk_word edge, and ``tests/test_model.py`` that the model reads it at that
       load. Bench ``logic`` times every voted trial in the model (least wait 6.50 ns over 90
       votes against 4.25 ns needed).
   * - R26
     - rst_n reached the clk_adc registers through a buffer chain of about 1.1 ns at the slow
       corner and missed recovery by 0.42 ns.
     - flow rows; an undefined first cycle of the divider
     - rst_n is released through two flip-flops of each domain. The clk_adc registers leave reset
       over up to eight edges while the divider stands still, and a multicycle of eight beside
       that exception times the release.
     - The reset test in Icarus (``tests/test_rtl.py``), which fails on any unknown output, and the
       flow's recovery checks in :doc:`flow`.
   * - R27
     - The flow skipped setup repair after the clock tree and every repair after global routing,
       and 61 pins exceeded the 320 ps slew limit at the slow corner, which no figure reported.
     - slack rows judged on a design with electrical violations
     - The stock repair of setup and hold runs after the tree and after global routing, the
       buffering aims 20 % below the slew and capacitance limits, and bench ``flow`` prints the
       pins over either limit at both corners, held to zero.
     - Bench ``flow`` in the CI runs of 2c34dbc and 65d352a: no pin over either limit at the slow
       or fast corner (:doc:`flow`).
   * - R28
     - The logic bench held no adapted tap: with the DFE update's sign inverted on a copy, it
       printed failures = 0, because the CTLE leaves little post-cursor at tt.
     - a wrong-sign LMS update can land
     - Bench ``logic`` compares each bank's adapted FFE and DFE weights with the least-squares
       weights of the model's pulse, on a pulse with a strong first post-cursor, within three
       steps.
     - The planted fault ``tests/faults/dfe_update_sign.patch``, caught by the logic bench's
       weight check (w2 of both banks 12 and 13 steps off), in the sign-off's faults check and in
       ``tests/test_logic_bench.py``. w1 and the DFE tap settle at w1 = -dfe, 4 and 10 steps from
       the least squares, because they vote on the same sign while the raw eye is open. They are
       listed misses, with their cause in :doc:`model` (Adapted weights).
   * - R29
     - The DSP's power at tt was 43.3 mW with the model's register activity and OpenSTA's
       propagation through the FFE's adders, and 3.2 mW with the flow's default activity.
     - DSP energy unmeasured
     - Every net's activity comes from a gate-level run of the routed netlist on the model's
       stimulus, checked word for word against the RTL run on the same stimulus.
     - Bench ``flow`` in the CI run of 65d352a: 14.26 mW at tt (1.78 pJ/bit) with 40 999 of
       41 028 nets from the run and the clock tree's 29 from the clock; ``tests/test_flow.py``
       covers the readers and the comparison. The run has no delays, so glitches are not in the
       figure (:doc:`flow`, Power).
   * - R30
     - The flow took 94 to 107 CPU minutes against the 40 that the plan priced, so it was left
       out of CI.
     - the specification's flow rows never judged in CI
     - ``signoff/geoflash.toml`` includes the flow's configuration. The sign-off starts its runs
       in the order of the rows, where the flow's come after the lane's, so ``.ci/run`` starts the
       flow beside the tests on three threads, and the bench waits on its lock.
     - The CI run of 65d352a: 3593 s of wall time and 375 CPU minutes on 8 cores, the flow's
       reports done 55.4 minutes in, with every flow row met (README, CI cost).
   * - R31
     - The flow's price came from runs without the repairs and without the activity run, and
       180 + 100 CPU minutes need 140 minutes on a 2-core host.
     - CI's time limit
     - The flow's line is taken from its CI run with its repairs and activity run, and the CI
       cost row says that a 2-core host cannot finish CI with the flow inside.
     - The CI run of 65d352a: about 104 CPU minutes for the flow against 100, and 375 CPU
       minutes in all, at least 188 minutes on 2 cores; the ``ci_cost`` row of
       ``signoff/pending``.
   * - R32
     - A trial given a whole word for its trims and then their settling must vote 5 to 7 words
       after its edge, not 4, and a comparator bench that copied that wait would cost 88 to 123 CPU
       minutes.
     - comparator bench cost; the sequencer's timing
     - The sequencer votes on the sixth word (the first voted sample 26 clk_adc periods after the
       trial's edge against 17 needed), 1.11 us for the whole trim. The comparator bench keeps its
       19-cycle trial with the sequencer's bit order and votes.
     - ``tests/test_trim.py`` runs the sequencer and the bench's search on the same offsets; bench
       ``logic`` times the chip's wait.
   * - R33
     - With a synchronised clk_word reset, the register file's reset runs again after the
       co-simulation's preload, and the interpolator registers hold code 0.
     - binding PRBS and margin rows on transistors
     - The preload is written when the clk_word reset is released, and the co-simulation wrapper
       holds the preloaded trims, cal and clock enables and interpolator code on the analog pins
       until the first clk_word edge after it. The replay runs 56 clk_adc periods ahead.
     - The lane at every corner in the CI run, and the replay test of ``tests/test_cosim.py``.
   * - R34
     - A clk_word stage for the ones count and an interpolator load after pi_sel would make the CDR
       loop 8.2 to 9.7 words.
     - CDR loop latency
     - The count is formed in the existing crossing and the interpolator registers load straight
       from pi_code.
     - ``tests/test_rtl.py`` measures the loop at every place in a word: 6.81 to 7.75 words from the
       sample at the therm pins to the interpolator outputs, within 8. The plan's 6.3 to 7.1 was
       low, since the same spans were measured before the change.
   * - R35
     - Mapped to LVT, the constraints' driving cell BUFx4_ASAP7_75t_R does not exist, and the
       platform's behavioural cell models exist only for RVT.
     - host-port constraints; DSP power
     - The flow sets ASAP7_USE_VT to LVT, and every cell that the constraints or scripts name is an
       _L cell. The gate-level activity run binds the _L names to copies of the RVT models.
     - Every routed run in :doc:`flow` maps to _L cells only, and the activity run binds 202
       cell models in the CI run of 2c34dbc.
   * - R36
     - The worst routed path was the FFE's five-term sum, ripple adders about 25 full adders deep,
       2.9 ns against a 2 ns word.
     - flow setup rows; a wrong record
     - The FFE's sum is a carry-save tree of full adders with one Kogge-Stone adder.
     - ``tests/test_rtl.py`` checks the equalised levels of both banks against the Python
       reference on random codes, and bench ``logic`` adapts every tap on the model. No formal
       proof of the new sum against the old expression is in the tests yet. The routed runs in
       :doc:`flow` give the path that bounds each clock group.
   * - R39
     - With each bench measuring its own blocks, the modes would add about 222 CPU minutes of
       transistor runs to a CI of 375, past 120 minutes on a host 1.5 times slower.
     - CI's time limit
     - The capture and comparator benches are brought to their lines before a new bench is added;
       the modes' drift is a committed file and the 4 GBd lane runs at tt in CI.
     - ``geoflash/blocks.py`` keeps no folder between benches, and ``tests/test_blocks.py`` has three
       benches each measure in their own folder. The capture bench's deck takes 8 to 9 % fewer
       time points and the comparator bench 7 to 10 % fewer Newton iterations, with every figure
       kept, but neither reaches its line (:doc:`ci_cost`, attempts 16 to 19, and row ``ci_cost``
       in ``signoff/pending``). The drift file and the 4 GBd lane belong to the modes, which are
       not built yet.
   * - R43
     - u_capture.early_a (falling edge) into u_capture.raw_a (rising edge), 125 ps, missed setup at
       the slow corner by 2.4 ps in one routed run and met it by 3.8 to 6.4 ps in three others of
       the same RTL, so the verdict depended on the run.
     - setup_slack_slow, every landing
     - Sub-ADC A stays on the falling edge through its demux and hold; 22 ps of setup uncertainty
       on clk_adc.
     - ``rtl/adc_capture.sv``; ``flow/rx_core.sdc``. Runs 5 and 6 by hand and the CI run (:doc:`flow`,
       Runs of one RTL) give each run's worst slack by group at both corners with the uncertainty.
   * - R44
     - A's falling-edge hold registers need load enables from the rising-edge divider, and a decode
       that drives 120 enables in half a period, or a falling-edge copy that fans out in half a
       period, misses setup.
     - setup at slow
     - One falling-edge register copies one rising-edge register, side by side with one load, and
       every load of A's registers fans out from it over whole periods.
     - ``hold_early_a`` into ``hold_phase_a``, without reset or logic between them; the named pair
       had +14.5 and +15.2 ps at the slow corner in runs 5 and 6. A first routing with reset on the
       pair and ``hold_early_a`` merged into ``hold_early`` by synthesis missed it by 28.7 ps
       (:doc:`failures`, Half-period path into the rising edge).
   * - R45
     - A falling-edge select released by the reset on a free edge can take the parity that puts
       every pair of the word B before A.
     - every binding row
     - The phase of A's registers comes from the named pair only.
     - ``tests/rtl/release_order_tb.sv``: the clk_adc registers released on each of the eight edges
       that the exception allows, and in groups on edges of their own over eight seeds; every pair
       of the first four valid words is A before B and the first word starts on one sample in
       every run. A copy whose A phase comes from a falling-edge counter of its own fails at seven
       of the eight edges (``tests/test_rtl.py``).
   * - R46
     - The repair stops at 0 ps of setup, so a row that needs room it does not aim at fails every
       landing, and whole-period fan-out paths (word_load's 68 interpolator enables) set the worst
       once the half-period path is gone.
     - locked setup row
     - 22 ps of setup uncertainty on clk_adc in the SDC, so the repair aims at it and the row judges
       with it.
     - ``flow/rx_core.sdc``; the word load decoded an edge early and copied four times for the
       interpolator registers (-23.5 ps on the single load in the first routing); the repair aims
       10 ps past the constraints (``SETUP_SLACK_MARGIN``). Row ``setup_slack_slow`` in the CI run
       (:doc:`flow`).
   * - R47
     - A slack row alone cannot tell that a half-period path is back, and a 50 % clock gives such a
       path 12.5 ps that the clock driver does not promise.
     - the rule's check
     - The flow bench counts the clk_adc paths timed over half a period and holds the count to the
       named pair, timed with clk_adc high for 45 %.
     - Row ``half_period_paths`` (exactly 1) of bench ``flow``, which fails unless the pair listed
       at each corner is the named one; ``flow/half_period.tcl`` on a known netlist in
       ``tests/test_flow.py``.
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
     - Bench ``capture`` prints every comparator output's valid window at the logic pins against
       clk_adc at the logic's clk_adc pin at every corner, as input delays against the launching
       edge and as setup and hold room at the ideal capture edge (rows ``capture_setup_a``,
       ``capture_hold_a``, ``capture_setup_b`` and ``capture_hold_b`` at least 0 ps, ``window_a`` and
       ``window_b`` reported), worst over both sub-ADCs' comparators and their 2 mV and full-scale
       decisions of both polarities. In the CI run of c387139 the least setup room is 57.0 ps (B
       at ss_hot) and the least hold room 148.2 ps (A at ff_cold), see the datasheet, Capture of
       the comparator outputs. In the flow (bench ``flow``), with these input delays and propagated
       clocks, therm_a and therm_b have at least 55.7 ps of setup and 44.8 ps of hold room after
       routing at both of the logic's corners (:doc:`flow`). The lane's co-simulation delays every
       capture edge by the latest routed clock latency of that sub-ADC's capture registers and
       the comparator outputs by their earliest routed input delay, from
       ``benches/lane/capture_latency.txt`` at the flow corner of the lane's process. Bench ``flow``
       holds that file to the routed design of each run (row ``capture_latency_current``, at most
       5 ps), and ``tests/test_cosim.py`` checks the delayed edges and inputs on a known schedule
       (:doc:`flow`, Capture latency).
   * - S3
     - A trim found at zero difference leaves about 7 mV sigma at the outer thresholds, where the
       four input devices run at unequal gm.
     - breaks the comparator offset row
     - The lane's trims are searched, and the offset row is measured, at each comparator's own
       threshold.
     - The cal path to tap pair k is built in the T/H and the sequencer walks cal_sel over the 15
       comparators (``tests/test_rtl.py``, trim of known thresholds with wrong neighbours). Bench
       ``ref_ladder`` prints the hold-node error against every tap pair in cal (row
       ``ladder_cal_tap``). The comparator bench trims by the sequencer's procedure at each
       comparator's own threshold, applied at the comparator inputs, and the cal path's error
       against tap pair k is row ``sub_adc_cal_error`` (R13).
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
