Model, budget and logic bench
=============================

The model is real-number SystemVerilog in ``model/`` around the unchanged ``rx_core``. It is
discrete in time. The bench transmitter launches PRBS7 at the offset under test, the front end
forms the track-and-hold input from the measured pulse response, and each sub-ADC samples it at
the instant that the interpolator code gives. Everything after the comparators is the real logic,
so the model trains itself exactly as the chip does: trim, CDR acquire, LMS adapt and PRBS lock.
It runs in Verilator, at about 0.08 CPU s a simulated microsecond, after a build of about 50 CPU s.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Function
   * - ``model_params.sv``
     - reads the parameter file at time zero and stops with an error that names a missing or
       garbled parameter
   * - ``transmitter.sv``
     - PRBS7 of ``geoflash/prbs.py``, bit k launched at ``tx_start + k*ui/(1 + ppm*1e-6)``
   * - ``sampling_clock.sv``
     - ``clk_adc`` rises at the aperture of sub-ADC A and falls at that of B, at
       ``n*250 ps + delay[code]``, with seeded Gaussian jitter. The phase is kept unwrapped, so a
       step across the wrap from code 127 to 0 carries one period and no sample is lost or
       doubled
   * - ``front_end.sv``
     - one sub-ADC: the held value (dc plus the pulse of every bit, through the clip curve, plus
       seeded noise), 15 comparators at ``ladder[i] + offset_i(trim)`` with the offset
       piecewise linear through trim codes 0, 32 and 63, the cal path (hold nodes on tap pair k),
       and outputs low while the sub-ADC clock is gated
   * - ``rx_model.sv``
     - the top: scenario, register preload and writes, idle, offset overrides, open-loop phase
       replay, the word log in the co-simulation format, traces, and the assertions

The assertions fail a run when a trim, weight, DC term, data level, interpolator code or CDR
integrator changes across idle, when ``link_up`` drops or the checker counts an error after lock
at +-100 ppm, when a weight moves after wake before the CDR reports settled, and when an output
of ``rx_core`` is unknown after reset (Icarus only, since Verilator is two-state).

Parameters
----------

``geoflash.blocks.measure`` runs short transistor decks at the corner and returns the parameter
file's contents. Its decks run three at a time. The CPU below is that of the CI run of commit
f97a9ff at tt (56 CPU s in all, 52 to 68 s at the other corners), with the comparator of 27 devices
and the interpolator written by hand; in the CI run of fd7874b, with the first-cut blocks, the
decks took 548 CPU s at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Parameter
     - Deck
     - CPU at tt
   * - pulse response, dc
     - transmitter, channel, termination, CTLE and both clocked track-and-holds, 96 bits of PRBS7
       fitted on a 1 ps grid, with the lane's mismatch of the CTLE pair and both track-and-hold
       switches
     - 4.9 s
   * - aperture delay of A and B at every code
     - interpolator, clock driver and both track-and-holds with their comparator clock loads,
       every fourth code timed where the switch gate falls through the hold node plus Vth, the
       codes between taken on a line
     - 26 s
   * - comparator offsets at trim codes 0, 32 and 63
     - the 30 comparators with the lane's mismatch seeds at their own thresholds, 90 rows in two
       decks of 45, each row stepped every clock cycle by its own decisions in a successive
       approximation of seven steps (1.25 mV) that a d_cosim state machine runs inside the
       transient
     - 24 s
   * - ladder thresholds
     - operating point of both ladders
     - 0 s
   * - clip curve
     - a slow ramp of the pad differential through termination, CTLE and a tracking T/H. A DC
       sweep was not used, because every point needed gmin and source stepping at -40 C
     - 1.2 s
   * - noise at the hold node
     - ``.noise`` of the front end to 50 GHz, plus kT/C of the hold capacitance
     - 0.2 s
   * - jitter
     - none: 0.3 ps rms is assumed
     -

Comparator noise is not measured. The pulse deck carries the lane's seeded mismatch of the CTLE
pair and both track-and-hold switches, so the model's dc holds the CTLE's own offset; the clip and
noise decks carry none.

Model bench
-----------

The command bench ``model`` measures the blocks at its corner (or, within one signoff run, reads
the measurement that the lane bench made of the same netlist at that corner), writes
``model.params``, and runs four bring-ups from reset: at 0, +100 and -100 ppm with noise and jitter, and at +100 ppm
without either. At +-100 ppm the run goes on for 6600 words (105 600 bits) after lock, then
idles for 10 us, 10.3125 us and 10.625 us, each followed by 2000 words. It prints:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - ``bringup_us``
     - from the release of reset to the first of the error-free words that last to the end of the
       check window, with link up, no trim failure and no time-out; worst of the three offsets
   * - ``wake_us``
     - from the fall of idle to the first of the error-free words that last to the next idle or
       the end; worst of the six wakes
   * - ``errors``, ``bits``
     - errors against the transmitted PRBS7 after lock at +100 and -100 ppm (summed), and the
       smaller count of bits checked
   * - ``margin_mv``
     - worst-bit margin of those bits, by the definition the lane uses (``geoflash.margin``)
   * - ``margin_1e12_mv``
     - an estimate: the noise-free worst-bit margin less 7.03 sigma of the noise and of the
       assumed jitter times the pulse slope, through the FFE's noise gain
   * - ``budget_margin_mv``
     - the budget's margin at the corner, with the registers that the logic found

Results at tt (model, parameters measured on the schematic; bench ``model`` in the CI run of
commit 511adf4). The other corners are in the README.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - bring-up, worst of 0 and +-100 ppm
     - 4.905 us
     - trim, acquire, adapt and lock
   * - wake, worst of six
     - 0.017 us
     - the first valid word after every wake is already error-free
   * - errors in bits after lock
     - 0 in 105 616
     - at each of +100 and -100 ppm
   * - worst-bit margin
     - 55.16 mV
     - with 0.978 mV rms noise and 0.3 ps rms assumed jitter
   * - estimate at 1e-12
     - 58.08 mV
     - noise-free margin 65.00 mV less 7.03 x 0.983 mV
   * - budget margin
     - 50.38 mV
     - below

A short run proves no low error rate. The 1e-12 figure is an estimate from the model with the
noise and jitter it states.

Model against the lane
----------------------

Bench ``lane`` runs ``geoflash.blocks.measure`` and the model's bring-up at 0 ppm at its corner,
preloads the registers that the logic found there into the transistor deck, and after the deck
replays the model in manual mode on the same bits with the same codes, noise and jitter off and the
phase open loop (``geoflash.agreement``). The two runs are each aligned once to the PRBS; the
model's samples are moved onto the lane's bits by the difference of the two alignments, because the
lane's word clock may start a clk_adc cycle after the model's. The lane prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ``model_error_pct``
     - the model's worst-bit margin on the lane's 256 bits less the lane's, in percent of the
       lane's (row ``model_agreement``); both by ``geoflash.margin.lane_figures``
   * - ``codes_differing``, ``codes_largest_step``
     - samples whose ADC code differs between the two, and the largest difference
   * - ``eye_height_lane_mv``, ``eye_height_model_mv``
     - least value of a one less the largest value of a zero at the track-and-hold input, at the
       lane's sampling instants: from the lane's saved waveform and from the model's pulse, dc and
       clip curve
   * - ``code_scan_distance``
     - the scan of R5 (``geoflash.phase_scan``, a deck of its own beside the lane deck): five codes
       four apart around the model's widest code within 16 codes of the lane's, each holding two isolated single-bit pulses, one with
       its main cursor on each track-and-hold, sampled by the transistor track-and-holds clocked
       through the real interpolator and clock driver, and by the model at its aperture instants.
       A code's eye is the main cursor less its pre- and post-cursor, mean of both sub-ADCs, and
       the widest code of each is the top of a least-squares parabola through the codes within two
       places of the widest. The figure is the distance of the two tops in codes (row
       ``phase_scan``)

Results (bench ``lane`` in the CI run of commit c13d7bc, with the doubled wire loads; schematic
against model). The lane's interpolator codes were 28, 8, 16, 41 and 109.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - lane margin, mV
     - 67.97
     - 62.19
     - 91.41
     - 37.34
     - 55.63
   * - model margin on the same bits, mV
     - 67.97
     - 66.56
     - 85.94
     - 38.91
     - 47.03
   * - model_error_pct (limit 20)
     - 0.00
     - 7.04
     - 5.98
     - 4.18
     - 15.45
   * - codes differing, of 255 or 256 (largest step)
     - 126 (1)
     - 52 (1)
     - 221 (2)
     - 38 (1)
     - 143 (1)
   * - eye at the T/H input, lane / model, mV
     - 137.7 / 133.6
     - 144.3 / 132.8
     - 164.9 / 161.7
     - 84.7 / 85.0
     - 101.5 / 102.1
   * - widest code of the phase scan, transistors / model (distance, limit 4)
     - 29.52 / 28.36 (1.16)
     - 12.64 / 9.82 (2.82)
     - 17.52 / 17.48 (0.04)
     - 37.98 / 36.13 (1.85)
     - 105.30 / 105.05 (0.25)

A worst-bit margin read from codes moves in steps of up to 20 mV when one code flips (a code is
two levels, 128 logic units of the main tap, 20 mV), which is why ff_cold stands at 15.5 % with the eyes
0.6 mV apart. The phase scan replaced a scan of the lane's own waveform at every code's instants,
which in the CI run of 511adf4 put the widest eyes 1, 2, 6, 1 and 0 codes apart: that waveform
carried the kicks of the lane's track-and-holds at its one code, so its miss at ss_cold (6 codes)
could not be told from the method's own error. In a run of the same scan deck at tt outside CI,
the transistors' main step was 3.5 mV larger than the model's and their pre-cursor 2 to 5 mV
smaller, so their eyes were 4 to 11 mV wider at every scanned code while the tops agreed.

Budget
------

``budget/`` computes the margin of the plan's budget table from the same parameters, with the
formulas of 'Proposed ADC-DSP Receiver Model (IEEE 802.3ck ad hoc contribution)', section
'Formulas for ADC-DSP Reference Receiver Model': sigma_Q = LSB/sqrt(12) with LSB = 2A/(2^N - 1),
sigma_J from the slopes hJ of the pulse at the sampling instants, sigma_N from eta0 = 8.2e-9
V^2/GHz, alpha_FFE as the sum of the squared weights over the main tap's, and FOM =
20 log10(As/Ani). The long-run level of R7 is the dc plus the DC sum of the pulse. At tt:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Line (bank A, the worse)
     - mV
   * - equalised main cursor
     - 77.96
   * - residual ISI after FFE and DFE, peak
     - 12.22
   * - quantization through the FFE, peak
     - 10.00
   * - residual comparator offset and interleave mismatch
     - 3.25
   * - jitter, 0.3 ps assumed, times the slope
     - 0.17
   * - noise at the worst of 254 bits
     - 2.60
   * - clipping after a long run (long run 88.1 mV)
     - 0.54
   * - margin left
     - 49.18

The budget sums the peak ISI of every cursor and a full quantization step through the FFE, so it
sits below the model, which sees the real pattern.

Logic bench
-----------

The command bench ``logic`` closes the logic's loops around the model with the tt parameters in
``tests/cases/model_tt.params`` (made by ``make model-params``), and runs the reset test of
``rx_core`` in Icarus. Every case below is a check, and ``failures`` counts those that fail.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - bring-up at 0 and +-100 ppm
     - link up within 100 us, no error after lock, no trim failure, no time-out
   * - six wakes (R2)
     - error-free words within 2 us of each wake, no weight moved before the CDR settles
   * - comparator beyond the trim range
     - an offset of +150 mV on A5 and -150 mV on B9: their trim_fail bits set, the trim step
       ends at its time-out of 2500 words, and bring-up goes on to lock
   * - neighbours 30 mV off (R14)
     - every other comparator 30 mV off either way: each trim within two codes of the search
       with clean neighbours, and no trim failure
   * - idle in every step (S5)
     - idle for 0.5 us two words into each of the six sequencer states: bring-up completes and
       the trims match a clean search
   * - phase hold (R1)
     - every tap adapts for 200 us after CDR acquire at 0 and +-100 ppm: the phase stays within
       4 codes of its value at the end of acquire, and at least four taps move
   * - manual overrides
     - written trims, weights and code are used as written (seen in the cal count and the
       equalised levels), and clearing manual starts bring-up again
   * - adapted weights
     - on a pulse with a strong first post-cursor, wpre, w2 and w3 of both banks within three
       steps of the least-squares weights (below); w1 and dfe are compared and listed

Result (bench ``logic`` in the CI runs of commits 4a08962 and 511adf4): ``failures = 0``, ``unknown_outputs = 0``,
``listed_misses = 3``, about 115 CPU s of model runs and 50 CPU s of build. With the weight check
added, a run of the bench by hand on d615c2b (``signoff sim``, two model runs at a time) printed
``failures = 0``, ``unknown_outputs = 0`` and ``listed_misses = 7`` (the four w1 and dfe misses
below and the three of the synthetic pulse), in 3 min 19 s of wall time and 206 CPU s of model
build and runs, of which the weight case took 5.0 CPU s. The CI run of 2c34dbc printed the same
counts and the same weights, in 234 CPU s of model build and runs.

The bench also runs the phase hold on the synthetic parameters of
``tests/cases/model_synthetic.params`` (a steeper pulse of 0.8 mV/ps at the eye centre, made by
``tools/synthetic_params.py``). There the phase moves 5.0, 4.8 and 5.5 codes at 0, +100 and -100
ppm, over the 4 allowed. These three are printed as listed misses and are not counted in
``failures``. The cause is in :doc:`failures`.

Adapted weights
---------------

The weight check compares the FFE and DFE weights that the LMS adapts with the least-squares
weights of the model's own pulse (``geoflash.equalizer.model_reference``). Each bank's pulse is
sampled at the instant that the final interpolator phase gives, cursors -2 to 8, with x counted
in half the mean ladder step. The four FFE weights minimise the mean squared error at the slicer
for random data, with the held-value noise and the quantization of one ladder step (step/sqrt(12))
on every tap's input. The data level takes the main cursor, and the DFE takes the first
post-cursor that the rounded FFE weights leave. A weight fails when it is more than three steps
from the reference, because the sign-sign LMS dithers a register a step or two about its balance
and the reference is rounded to a whole step.

The case runs on ``tests/cases/model_post_cursor.params``, the tt parameters with the pulse plus
0.35 times itself one UI later (``tools/post_cursor_params.py``). At the pulse peak the main cursor
is 78 mV and the first post-cursor 29 mV. The Mueller-Muller detector balances the pre- and
post-cursor, so the CDR locks about 22 ps after the peak, where they are about 17 and 22 mV. The
run brings the link up at 0 ppm (noise seed 41, jitter seed 42), runs 20 000 words in the run
step, and reads the final registers. It takes about 6 CPU s.

.. list-table:: Weights on the post-cursor pulse, adapted (least squares), model, CI run of 2c34dbc
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Bank
     - wpre
     - w1
     - w2
     - w3
     - dfe
   * - A
     - -20 (-18)
     - -12 (-8)
     - 3 (4)
     - -1 (-2)
     - 12 (22)
   * - B
     - -19 (-18)
     - -12 (-8)
     - 4 (4)
     - -2 (-2)
     - 12 (22)

wpre, w2 and w3 are within the three steps in both banks. w1 and dfe are not, and they are
printed as listed misses that do not count in ``failures``. The cause is in ``rtl/lms.sv``: w1 is
raised when the error's sign differs from the sign of x[k-1], and the DFE when it equals the
decision s[k-1]. While the unequalised eye is open these two signs are the same, so the two votes
are exact complements, and with the same step (``LMS_STEP`` 0x7777) w1 and dfe move by equal and
opposite amounts from reset. Every bank that the LMS adapted, at every corner below, ends with
w1 = -dfe. The pair stops where the first post-cursor is cancelled (64 h1 + w1 h0 - 4 dfe = 0 in
units of x), whatever split the least squares would choose. The least squares use w1 for the ISI
that x[k-1] carries beyond its main cursor, which a sign regressor cannot see. Masking w1
(``LMS_CONTROL`` 0x7d81, written through the register port) was tried once on the post-cursor
pulse outside the bench: w1 stayed at 0 and the banks reached wpre -20 and dfe 32, against
least-squares weights of wpre -15, w1 -9 and dfe 22 at that run's phase (dfe 37 with w1 held at
zero), so it did not bring dfe within three steps either, and the logic was left unchanged. A
w1 update that votes on the sign of x[k-1] less the data level, which would separate it from the
DFE, has not been tried.

The planted fault ``tests/faults/dfe_update_sign.patch`` inverts the DFE's vote (up[4]). The two
votes then agree, and both registers fall together until w1 alone cancels the first
post-cursor: w1 and dfe reach -55 and -54 in the two banks, and w2 follows to 17 and 16 to
cancel w1's share of cursor 2, 13 and 12 steps from its reference of 4. The check counts these
two failures. The link stays up without errors (worst-bit margin 18.9 mV in 320 016 bits after
lock), so no other case sees the fault. ``tests/test_logic_bench.py`` applies the patch
to a copy and runs the weight check alone (``benches/logic.py --weights``).

The same check was run with ``benches/logic.py --weights`` on the model parameters that bench
``model`` wrote at each corner in the CI run of e6fc548 (not in the tree), measured there on the
schematic, with the model around the RTL of d615c2b. The two banks' cursors agree within 0.01 units of x at every corner.

.. list-table:: Weights at each corner's parameters, adapted (least squares), banks A / B, model, runs by hand on d615c2b
   :header-rows: 1
   :widths: 12 18 18 16 18 18

   * - Corner
     - wpre
     - w1
     - w2
     - w3
     - dfe
   * - tt
     - 0 / -1 (-3)
     - 0 / 0 (-7)
     - 0 / 0 (0)
     - 0 / -1 (-1)
     - 0 / 0 (-9)
   * - ss_hot
     - -2 / -2 (-2)
     - -4 / -4 (-2)
     - 1 / 1 (1)
     - 0 / 0 (1)
     - 4 / 4 (4)
   * - ss_cold
     - -1 / -1 (-2)
     - -1 / 0 (-3)
     - 1 / 1 (1)
     - 0 / 0 (1)
     - 1 / 0 (-1)
   * - ff_hot
     - -4 / -1 (-6)
     - -3 / 0 (-8)
     - -2 / -1 (-2)
     - -2 / -1 (-2)
     - 3 / 0 (-4)
   * - ff_cold
     - -5 / -5 (-5)
     - -2 / -2 (-11)
     - -2 / -2 (-1)
     - -2 / -2 (-2)
     - 2 / 2 (-11)

At these corners the CTLE leaves cursors of 3 to 5 mV around the main one, and the least squares
reach them with w1 and a DFE tap of the opposite sign, which the LMS cannot follow for the cause
above: w1 and dfe miss at tt, ff_hot and ff_cold. Of the counted weights, only wpre of bank B at
ff_hot misses (-1 against -6), and bank A at ff_hot sits three steps nearer. The cause of this
difference between the banks is not established. The cursors are a quarter of the ADC's step
(20 to 21 mV), so the error's sign moves only where noise and ISI carry a sample across a
threshold, and each bank's balance may then rest on its own comparator thresholds. That has not
been tested. Since the corner parameters are not in the tree, this miss is not a case of the bench.

