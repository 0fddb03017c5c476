Design failures
===============

Each failure met while the first lane was built, with its symptom, cause and fix. The figures in
these notes come from schematic runs of the block benches and the lane, and for the channel from
its model netlist.

Channel
-------

Ladder against the RLGC formula
   Symptom: up to 0.5 dB error below 8 GHz, and a free fit drove the base L and C negative.
   Cause: the causal skin and dielectric rungs add inductance and capacitance of their own, which
   the constant L and C of the formula cannot absorb when all the loss sits in 250 ps of line.
   Fix: the rungs are fitted to the real parts with relative weights, their corners lie half a
   decade beyond the 0.1 to 20 GHz band, and the base L and C match the line's reactance at 4 GHz.
   The error is 0.07 dB at 4 GHz.

Pulse against the FFT of S21
   Symptom: the peak time of the FFT pulse was 90 ps off in the known-answer test.
   Cause: band-limit ringing on the flat top of a wide pulse moves the argmax.
   Fix: the test compares the 50 % crossings and the amplitude instead.

Front end
---------

CTLE pair saturation at ff_hot
   Symptom: the hand check left 46 mV of pair Vsd on a long run at ff_hot.
   Cause: the gate moves 150 mV below the tap while the output sits 70 mV above it.
   Fix: the passive shelf of the review's fallback (2 kOhm in parallel with 100 fF in series per
   side, 4 kOhm across the gates) halves the DC level at the gates.

Bias accuracy
   Symptom: the set node of the V/R bias sat 36 mV below its reference.
   Cause: the error amplifier's output device ran in triode, because the follower gate needs the
   reference plus one Vgs.
   Fix: a 2-fin pair, a reference of vdd/7 and a 32-fin follower in weak inversion.

CTLE output common mode over corners
   Symptom: 0.166 V at ff_hot through a chain of four mirrors.
   Cause: each copy ran at a higher Vsd than its diode, and DIBL at 20 nm moved the current.
   Fix: the follower sinks the reference straight from the CTLE's own diode.

CTLE output pole with real track-and-holds
   Symptom: 3.6 GHz at ss with doubled wire load.
   Cause: each track-and-hold loads the output with about 25 fF per side, twice the estimate.
   Fix: loads lowered from 450 Ohm to 220 Ohm and the tail raised to 545 uA a side. The pole is
   6.5 GHz at ss with doubled wire load.

Benches lost their values between analyses
   Symptom: the first CTLE decks printed nothing.
   Cause: vectors do not carry from one analysis to the next in an ngspice control block.
   Fix: values pass through `set` variables.

Sampling network
----------------

Track-and-hold disturbed by the other sub-ADC
   Symptom: 2.2 mV step error at tt.
   Cause: the opposite sub-ADC's switch closed onto the shared input while this switch was still
   open, and its stale hold charge kicked the input.
   Fix: first a NOR driver with fast turn-off and slow turn-on, which left 2.8 to 6.3 ps between
   the two with ideal 50 % clocks only. The clock driver gave 33 % to 70 %, so each switch gate
   is now also held low while the other T/H's gate is high (lock).

Pedestal at 55 % duty
   Symptom: 3.7 mV at tt with the interlock in place.
   Cause: the dummies were driven from ck, which at 55 % fell 12.5 ps before ckb rose, so they
   turned on while the switch still tracked and cancelled nothing.
   Fix: the dummy gate is the inverse of the switch gate, 1.0 mV at tt and 1.6 mV worst (ff_hot).

Settling at 45 % duty
   Symptom: 2.02 mV at ss_hot, with the switch gate pulled up by a stack of three 6-fin devices.
   Cause: the gate passed 0.3 V 14 ps and 0.6 V 36 ps after ckb fell, a third of the 112.5 ps
   track.
   Fix: the interlock now sets break-before-make, so the slow turn-on went. A stack of 24-fin
   devices with ckb nearest the gate gives 1.5 mV at ss_hot and still 5 ps of break-before-make.

Operating point with both switches open
   Symptom: the T/H deck stopped at -40 C on a singular matrix at the dummies.
   Cause: with both rails high at time zero, every hold node is isolated and leaks almost nothing.
   Fix: rshunt of 10 Gohm in the deck, which moves a held value by about 0.1 uV. With 1 Tohm the
   operating point still failed, and klu stopped the test stand-ins on a time step too small.

Calibration path under comparator kickback
   Symptom: in cal at tap pair 0, the hold-node difference was 0.94 mV off tap pair 0 when ckb
   rose at tt, with 16-fin select switches behind a 32-fin common switch.
   Cause: the kick of all 15 comparators returns through the cal path into one tap pair. The taps
   swing by 60 to 75 mV at each clock edge, and the hold nodes lag them by the time constant of
   the switches.
   Fix: 64-fin select switches, whose diffusion sits on the bus behind the common switch, and a
   64-fin common switch, 0.15 mV at tt and 0.55 mV worst (ss_hot). With 32-fin select switches
   the error was 0.37 mV at tt and 1.07 mV at ss_hot. Where ckb starts to rise, ahead of the
   evaluation kick, the lag is still 0.4 to 1.0 mV.

Ladder common mode in calibration
   Symptom: tying the taps together pulled the centre to 0.06 V or left drops across the ties.
   Cause: the string still carried its current.
   Fix: both ends opened in cal and a separate 20 uA divider held the centre. That scheme trimmed
   every comparator at zero difference, which left about 7 mV sigma at the outer thresholds. The
   string now stays live in cal and the T/H ties its hold nodes to tap pair k, so the divider,
   the ties and the end switches are gone.

Ladder kickback
   Symptom: no recovery within 390 ps with 20 fF on each tap.
   Cause: a kick common to every tap drains only through the end resistors.
   Fix: no tap capacitors and a 0.12 mA string, 53 ps worst.

Lane analysis
-------------

PRBS7 does not reach the worst pattern
   Symptom: the worst bit of a simulated lane sat above the predicted main cursor less its ISI.
   Cause: 254 bits of PRBS7 do not hold every pattern of ten cursors.
   Fix: the known-answer test uses seeded random symbols. A PRBS7 margin can therefore sit above
   the peak-distortion figure, which matters when the model is compared with the transistors.

Comparator
----------

Random decisions at 50 mV
   Symptom: the comparator decided at random with 50 mV of input.
   Cause: a 12-fin tail charged the internal nodes in about 4 ps, and a NOR latch loaded the two
   regeneration nodes by its own state.
   Fix: buffers ahead of the SR latch and a tail sized with the latch pair.

Single-ended trim
   Symptom: the reach was +77 mV and -193 mV at tt.
   Cause: one replica gate moving over 0.25 V runs into the device's curvature.
   Fix: two complementary R-2R ladders of 47 mV each, which give a symmetric reach of 92 to 100 mV.

Operating point of an evaluating StrongARM
   Symptom: gmin and source stepping failed at ss_cold.
   Cause: an evaluating StrongARM is a balanced bistable at DC.
   Fix: the bench clocks start low, so the comparators rest in reset at the operating point.

Output chatter near threshold
   Symptom: the output alternated 1010 over a 3 mV band.
   Cause: a pull-down gated straight from a regeneration node loaded it by the held output.
   Fix: the output stage is driven from buffers only.

Slow decision at ss_hot
   Symptom: 89 ps for 2 mV.
   Cause: small tail and drivers, and regeneration stalling near 0.3 V.
   Fix: 16-fin tail, 8-fin latch pairs, a 10-fin reset pull-down and larger drivers, 55 ps.

Offsets at the trim ends depend on the input history
   Symptom: the in-run successive approximation read the offsets at trim codes 0 and 63 one
   bisection step (1.25 mV) further out than the deck-per-step bisection on 38 of the 90 block
   rows at tt, and two steps on four of them (a14 and b2, b4 at code 0, a10 at code 63); the rows
   at code 32 agreed but one.
   Cause: the comparator carries its earlier inputs over a few cycles. After the search's first
   large input steps the tail node starts an evaluation up to 17 mV away from where a static
   input leaves it, and it comes back within 0.7 mV only by the last steps. A static deck run
   with seven warm-up cycles gives the two-cycle values within one step, so the length of the run
   is not the cause.
   Fix: none in the circuit yet. The in-run search is kept, since a comparator in the lane sees a
   new input every cycle too, and the difference is recorded here.

Clock path
----------

Steps at the quadrant boundaries
   Symptom: steps of +5.4 ps and -1.0 ps at each quadrant boundary, recovering over three codes.
   Cause: the AC-coupled input of the clock driver integrated the boundary glitch over about 400 ps.
   Fix: a DC-coupled preamplifier.

Code 32 off after a change
   Symptom: 2.4 ps of error one period after the code changed, settling over three periods.
   Cause: swapping both phase gate nodes dumped their charge onto the 50 fF shaping nodes.
   Fix: fixed a and b phases with even and odd steering a cell.

Glitch at code 63 to 64
   Symptom: steps of -0.33 ps and +3.30 ps.
   Cause: quad0 and quad1 toggle together, and the XOR that sets phase a's sign glitched under 31
   cells.
   Fix: a 20 kOhm and 4 fF filter on the XOR output.

Clock driver rails stuck high
   Symptom: ck_a never toggled.
   Cause: a 2-fin bias diode sat at 0.48 V and left the tail in triode.
   Fix: a 4-fin diode, a 16-fin tail, 5 kOhm loads and 4:1 inverters.

Interpolator output too small
   Symptom: only 50 mV a side.
   Cause: the bench clock swing was too small.
   Fix: 0.6 V open circuit a side.

Duty cycle of ck_a
   Symptom: 52.8 % at tt with 24/16-fin output buffers, and 33 to 70 % over the corners.
   Cause: unequal rise and fall of the buffers, and a preamplifier output that sits 40 mV off the
   inverter trip point at the corners.
   Fix: a duty loop. The mean of ck_a, ckb_a, ck_b and ckb_b is compared with vdd/2 and steers a
   PMOS current into both preamplifier loads, so the preamplifier stays DC coupled. A cross-coupled
   pair stronger than the rail drivers had also brought the duty cycle to 46 to 50 %, but it broke
   the steps at ff_hot.

Duty loop answering the quadrant-boundary glitch
   Symptom: with the loop capacitor at 50 fF (settled 2.4 ns after the clocks start at ss_cold),
   the smallest step at tt fell to 0.21 ps at code 95 to 96 and to 0.74 ps at 31 to 32, against
   1.23 ps before the loop.
   Cause: the first period after quad0 toggles is about 61 % high on both clocks. The loop takes
   this glitch for a duty error and pulls the following periods about 1 % low, recovering over
   four codes.
   Fix: 100 fF, which halves the dip (0.81 ps at tt) and settles 4.7 ns after the clocks start
   at ss_cold, before the lane's first counted bit.

Duty loop started settled
   Symptom: a loop that also averaged the ungated gadc and gdummy, and a loop that held the
   preamplifier's output common mode at the trip point of a replica inverter, both reached their
   final duty within about 1 ns of the enables at tt, but the operating point at ss_cold failed
   (gmin and source stepping and the transient operating point).
   Cause: not proven. Either loop holds the balanced preamplifier outputs at the inverter trip
   point while the bench clocks rest at their common mode, which leaves the whole inverter chain
   and its cross-coupled pair at their high-gain balance point.
   Fix: the loop averages the four sampler clocks, which hold it still while the sub-ADC clocks
   are gated, and settles after the enables rise.

Quadrant-boundary glitch inside the measuring window at ss_hot
   Symptom: at ss_hot the bench printed a duty cycle of 64.9 % and a step of -0.13 ps at code 96,
   and a skew of -12.9 ps. Every other code's duty cycle lay between 48.4 and 50.5 %.
   Cause: at code 96 the falling edge of ck_a sits 0.5 ps after the bench clock edge at which the
   code changes, so the edge that the glitch after quad0 toggling lengthens is the one a period
   later, inside the measuring window. With the first cut's driver the same edge sat 1.3 ps
   before the code change, and the glitch fell on the period before the window.
   Fix: two and a half periods a code, measured in the last, so every measured edge sits at
   least a period and a half after its code changed.

Operating point of the front-end deck benches
   Symptom: signoff notes that the benches input, ctle_ac, ctle_dc, ctle_step and th_cal reach
   their operating point only by ngspice's transient fallback. At ss_cold and ff_cold dynamic and
   true gmin stepping and source stepping fail first, with singular-matrix warnings at the
   internal nodes of the track-and-holds' dummy switches (ndum_p and ndum_n, whose drain and source
   are one node).
   Attempt: ``.options rshunt=1e12`` in the five decks, as in the lane and the block decks. The
   ctle_dc bench at ff_cold then spent 13 CPU minutes in gmin stepping without an end and was
   stopped, where it had converged by the transient fallback before; the change was not kept.
   Cause: at -40 C the off switches leak next to nothing, so the hold nodes, the cal bus behind the
   open cal switches and the dummies' internal nodes are held by little more than gmin while the
   homotopy passes through CTLE outputs of 0.2 V and more (a track-and-hold alone with its input
   held at 0.2, 0.4 or 0.5 V failed the same way, at 0.05 and 0.12 V it converged). Nodesets of
   0.12 V on both cal buses did not help, nor did itl1 of 500, 100 gmin steps, klu or 100 source
   steps. The transient fallback's operating point was not quite settled: with a proper one the
   DC gain at ss_cold moves from -8.677 to -8.655 dB and the pole from 8.72 to 8.76 GHz.
   Fix: ``.options rshunt=1e10`` (10 Gohm, 70 pA at most a node) in the five decks. Every operating
   point and every step of the ctle_dc sweeps then converges by gmin stepping at all five corners
   (``signoff sim`` of each bench at each corner), and ctle_dc takes 14 to 23 CPU s a corner in
   place of 15 to 25 CPU minutes at the cold corners. At tt the figures of ctle_ac and ctle_step
   are unchanged in their printed digits; ctle_dc's sweeps now take their last point as well, which
   moves the tail headroom at tt from 188.1 to 187.0 mV and the pad sweep from 300.1 to 302.1 mV.

Aperture deck operating point at the cold corners
   Symptom: gmin and source stepping and the transient operating point failed at ss_cold and
   0.735 V without a shunt, and at ff_cold with ``rshunt=1e12``.
   Fix: ``rshunt=1e9``, under 1 nA a node.

Cheaper steps for the aperture deck
   Symptom: at a 5 ps largest step the deck stopped on a time step too small at 0.75 ns, at node
   en, just after the clock enables rose. At 3 ps the ck_a delays at tt moved by up to 0.25 ps
   against 2 ps, and with 1.5 periods a code in place of 2 they moved by up to 0.6 ps.
   Cause: about 70 % of the time points sit at the largest step, so it sets the accuracy of the
   edges, and half a period after a code change the delay has not settled to 0.1 ps.
   Fix: the deck keeps a 2 ps step and measures every code a period and a half after its change
   (two and a half periods a code, see the glitch above). KLU took 6 % off the same run at tt
   with identical delays, but with KLU the operating point at ss_cold failed, with or without
   ``rshunt=1e12``, so the deck uses the default solver.

Edges moved by the next code change
   Symptom: with the code changed at a fixed clock phase and fewer periods a code, the ck_a steps
   at codes 48 and 112 alternated by about 0.1 ps at tt, and the lane's aperture deck read up to
   0.68 ps wrong with the change 50 ps after a crossing.
   Cause: a one-cell change up to about 70 ps after a crossing of the interpolator output still
   moves the clock edge that this crossing makes, by up to 0.14 ps on the aperture at ss_cold.
   Fix: each change is placed a fixed time before a crossing and moves on by the nominal step with
   the code, and a crossing is left unread before each four-cell change and after a code held
   long.

Duty loop not settled at the first code at ss_cold
   Symptom: the first codes of the interpolator bench read about 0.5 % low in duty at ss_cold, and
   code 0 read 0.73 ps apart at the start and the end of the run.
   Cause: the loop's integrator starts about 60 mV from its running value and settles with a time
   constant of about 3.5 ns, so it is still 0.5 % off after the 6.5 ns start.
   Fix: two short decks from two start values give the drift of the integrator, and the bench
   starts it where the drift crosses zero. At ss_cold the start lands 0.7 mV off, the duty holds
   within 0.01 % from 2.5 ns, and code 0 repeats within 0.12 ps.

Logic and co-simulation
-----------------------

Co-simulation ports wider than 32 bits
   Symptom: ngspice hung with a 33-bit d_cosim port.
   Cause: the Icarus interface carries each port in one 32-bit word.
   Fix: the wrapper's vectors are split into ports of 32 bits at most.

Wide dac_bridge
   Symptom: ngspice aborted in realloc with a dac_bridge of about 200 bits.
   Fix: the bridges are cut into groups of 32.

Too many connections on one d_cosim instance
   Symptom: an offset search deck whose d_cosim instance had 400 connections (inputs and outputs
   together) stopped with "realloc: can't allocate -2147483648 bytes", or crashed with an empty
   log, while 397 connections ran.
   Fix: a search deck holds whole banks of 15 within 384 connections (45 rows at 7 bits).

A second Icarus instance in one ngspice run
   Symptom: a deck with two d_cosim instances printed "This VVP simulation has already run and can
   not be reused" and crashed.
   Fix: one d_cosim instance a deck; the offset search splits its rows into decks instead.

Reset never applied in a testbench
   Symptom: the reset test found 11 unknown outputs.
   Cause: rst_n started at 0, so no falling edge reached the asynchronous reset.
   Fix: the testbenches assert reset after time zero, and the lane holds rst_n low from time zero.

A fatal error in the wrapper passed unseen
   Symptom: ngspice ran to its end with exit 0 and an empty words file after the wrapper stopped.
   Fix: the lane fails on Icarus's FATAL line, a missing completion marker or an empty words file.

Lane
----

Supply node turned into a parameter
   Symptom: the whole front end drew no current in the first lane.
   Cause: on an instance line of more than about a hundred nodes, ngspice turns a node that shares
   its name with a parameter (here vdd) into that parameter, so rx_afe and both sub-ADCs were fed
   from a floating node called {vdd}.
   Fix: the supply net of the parents and of the lane is called avdd.

Operating point with both sub-ADCs clocked
   Symptom: the operating point of the whole lane failed after nine minutes of gmin and source
   stepping, and with the co-simulation it was retried at every event at time zero.
   Cause: with the clocks at their common mode or running, the comparators of one bank evaluate at
   DC, each a balanced bistable.
   Fix: the sub-ADC clocks are gated from reset (clk_en_a and clk_en_b reset to 0) and an unknown
   logic output reads as 0, so every comparator rests in reset at the operating point, which then
   converges in about ten seconds. The preload enables the clocks.

Time step of the lane
   Symptom: at a 3 ps or 5 ps largest step the lane stopped on a time step too small at about
   4.9 ns, once data reached the comparators, and ngspice still printed the end of its control block.
   Fix: a 2 ps largest step, and the lane fails on any aborted analysis in the log.

Operating point at -40 C
   Symptom: at ss_cold and ff_cold the probe run stopped at its operating point (gmin and source
   stepping and the transient operating point all failed), although each block of a sub-ADC
   converged on its own.
   Cause: with the comparators in reset their tail nodes float, and at -40 C the leakage of the
   off devices around them is too small to define them.
   Fix: ``rshunt=1e12`` in the lane decks, 1 pA at the supply, after which the operating point of
   both cold corners converges by gmin stepping.

Sampling phase outside the fitted pulse
   Symptom: the first lane stopped with cursors outside the fitted span.
   Cause: the sampling instant was reduced modulo one UI, while the pulse is indexed from the
   launch of its bit, about 10.6 UI earlier.
   Fix: the instant is taken as the delay from the launch of the bit it decides that lies nearest
   the pulse's peak.

Lane at ff_cold stops early
   Symptom: the lane at ff_cold stopped on a time step too small at 44.2 ns of its 50 ns, after
   singular-matrix warnings at comparator, hold and clock nodes, so it reported no figure.
   Cause: Newton fails on a step that runs into a comparator's evaluation edge, and every retry
   with a shorter step fails again until the step is below 1e-23 s, with no node named. The
   default charge tolerance of the truncation-error control (10 fC) lies far above the charge on
   these nodes, so nothing but the largest step shortens the step ahead of an edge. The edges are
   fastest at ff_cold. Thirty comparators alone at ff_cold, with their bench clock driver and a
   10 mV alternating input, stop at their first decisions (0.65 ns) with a 2 ps largest step, run
   40 cycles with 1.5 ps, and one comparator at tt stops the same way with 10 ps. In the lane logs
   read here the singular-matrix warnings come from the gmin stepping of the operating point.
   Fix: a largest step of 1.5 ps at the fast corners in the lane and the pulse deck, and 1.5 ps at
   every corner in the trim decks. The lane at ff_cold then ran to its end. A charge tolerance of 1e-16 C at 2 ps still stopped at 2.65 ns, and 1e-17 C held but
   took more time points than 1 ps. The attempts are recorded in :doc:`lane_attempts`.

Probe run and lane length
   Symptom: the first lane cost about 35 CPU minutes a corner, a quarter of it in a probe run of
   100 bits whose only use was the pulse response and the sampling instants, and compared 288 bits
   where the row needs 254.
   Fix: the pulse response comes from a deck of the transmitter, channel and front end into both
   clocked track-and-holds (about 30 CPU seconds), the sampling instants from the aperture delay of
   every interpolator code, and the lane compares 16 words after settling.

Logic
-----

Trim votes one trial behind
   Symptom: in the bring-up testbench, whose comparators settle one word after a trim change, the
   search returned 15 for a comparator whose answer is 19, and every code was off in the same way.
   Cause: the trial code reached the comparator through the register file one word after the
   sequencer began to count its trial, so the voted word held samples of the previous trial.
   Fix: the trial code drives the comparator at the edge that starts the trial, and the register
   file takes it one word later. The search is now right with up to 3 ns of comparator settling.

CDR never settled
   Symptom: CDR acquire always ran to its time-out, with the detector votes balanced.
   Cause: the signed vote balance was compared with an unsigned threshold, so any negative balance
   failed.
   Fix: both sides of the comparison are signed.

CDR settled with its integrator off
   Symptom: at 0 ppm the CDR reported settled with its integrator at -196, about 0.05 code a word.
   Cause: a threshold of 64 votes in 256 words lets the proportional path carry an integrator
   error of up to a quarter of its step.
   Fix: the threshold is 32 votes from reset.

LMS free for one word after wake
   Symptom: the LMS enable rose for the first word after idle, before the hold for the CDR began.
   Cause: the wake flag was set from the registered idle one word late.
   Fix: the LMS is also held in the first word after idle.

Checker errors after idle
   Symptom: three errors were counted when the link woke from idle in the run step.
   Cause: the checker's history spanned the gap in the data.
   Fix: idle disables the checker, which releases lock and primes itself again on wake.

Phase wander on a steep pulse
   Symptom: on the synthetic parameters (a pulse of 0.8 mV/ps at the eye centre), the model's
   phase moved 4.8 to 5.5 codes in 200 us of adaptation after CDR acquire, over the 4 codes of the
   phase-hold case, at 0 and +-100 ppm. On the tt parameters it stays within 4.
   Cause: at lock the Mueller-Muller sum on the 4-bit raw codes is exactly zero over a band of about
   five codes, so no vote is cast there and the integrator's residual walks the phase across the
   band. No drift was seen. Other CDR gains did not help (6.0, 5.1 and 5.5 codes with cdr_gain 0x29,
   6.0 with 0x2b, 5.0 and 5.3 with 0x1a); only an integrator gain of zero held 4.0 codes, and it
   cannot follow 100 ppm.
   Fix: none yet. The case stays in the logic bench as a listed miss on the synthetic parameters.
   A detector with gain across the band (dither, or a lock offset that moves lock to where the sum
   has slope) would close it.

Model without lock at ff_cold
   Symptom: the model bench at ff_cold timed out in the PRBS lock step at 0 ppm with 60 628 checker
   errors, after LMS had driven bank A's w1 to -33.
   Cause: at ff_cold the aperture tables list B's aperture 125 ps ahead of A's (243.9 and 118.8 ps
   at code 0), and the model's clock placed B's edge 20 ps after A's instead of at B's next
   instant, so every B sample was taken at the wrong time.
   Fix: B's edge is the first of its instants after the A edge. A model test with B's table a
   period early checks that the samples are unchanged.

Clip curve refused at ff_hot
   Symptom: the model bench at ff_hot stopped in its block measurements, because the held value of
   the large-signal sweep reached only -0.146 to 0.146 V.
   Cause: the front end saturates just short of the 0.15 V full scale at ff_hot, and the sweep's
   check asked the output itself to pass full scale, where only the linear value must, so that the
   curve covers every value the linear model can give.
   Fix: the check holds the fitted line to full scale, and the output may saturate below it.

Model without the CTLE's offset
   Symptom: in the lane's comparison with the model, 104 of 256 samples at tt had codes one apart,
   and the waveform at the ADC input of a 64-bit lane run at tt sat 5.49 mV above the model's
   noise-free held values at the same instants (mean over the samples, 1.97 mV rms about it).
   Cause: the pulse deck that gives the model its pulse response and dc had no mismatch, so the
   offset of the lane's CTLE input pair (seeded delvtrand) was missing from the model.
   Fix: the pulse deck carries the lane's delvtrand values of the CTLE pair and both
   track-and-hold switches under its own instance names. The model's dc at tt moved from -1.50 to
   +1.96 mV, and 63 of 256 samples differ by one code at tt (lane runs of commit d2f2e47 and
   later). About 2 mV of the 5.49 mV is still unexplained.

Model and lane compared a clk_adc cycle apart
   Symptom: at ss_hot, 188 of 256 samples had codes that differed between the lane and the model,
   some by 10 codes, while both decoded every bit.
   Cause: the comparison paired each lane word with the model word logged within 0.5 ns of it. The
   lane's word clock started one clk_adc cycle later than the model's (its words were logged
   228 ps after the model's), so the paired words held samples two bits apart.
   Fix: the model's samples are moved onto the lane's bits by the PRBS alignment of both runs
   (``geoflash.agreement.sample_shift`` and ``same_bits``), and the model's margin is taken on
   those samples; the model replay runs a word longer to hold them. At ss_hot 49 of 256 samples
   then differ, each by one code.

Replayed words a clk_adc period late
   Symptom: the first word of the replay of rx_core started one clk_adc period after the first
   counted sample.
   Cause: clk_adc is irregular for about 0.8 ns after time zero (first rising edge at 588 ps, then
   half periods of 260, 90 and 142 ps), because the interpolator's operating point is at code 0,
   so a reset release placed on the nominal clock grid lost an edge.
   Fix: the replay releases its own reset on recorded edges after a lead-in of 16 clean cycles.

Model's first word after the lane's first counted sample
   Symptom: the comparison stopped with "the model's words do not hold every bit of the lane's".
   Cause: in the short deck the model's first logged word comes about 0.27 ns after the lane's
   first counted sample.
   Fix: the model's samples of the lane's bits are taken two PRBS periods (254 UI) later, where the
   bits repeat on the same sub-ADC; one period is odd and puts them on the other sub-ADC.

Short deck without a whole PRBS period
   Symptom: a lane deck of four words stopped with "sent holds 88 bits".
   Cause: the PRBS alignment needs at least one period of 127 bits.
   Fix: the figures align against two periods of the sequence at least.

Unknown capture at the replay's last edge
   Symptom: the last recorded capture came out unknown in the replay.
   Cause: the inputs turned unknown in the same time step as the last clock edge and raced the
   flops.
   Fix: the replay turns them unknown 1 ps after the last recorded edge.

Phase scan without an operating point
   Symptom: the held-value scan deck of R5 failed its operating point at tt with a singular matrix
   at the gate of a track-and-hold switch, and gmin and source stepping both failed.
   Cause: not found. The deck had the clock enables high from time zero and the lane's options.
   Fix: the enables are released at 0.5 ns, as the aperture deck does, and the deck takes the
   aperture deck's options with KLU. Both changed together, so which one was needed is not known.

Phase scan top moved by uneven code spacing
   Symptom: with codes started 8 UI apart where only thermometer bits change and 9 UI at a
   quadrant step, the widest transistor eye at tt moved 0.7 codes (distance 1.45 against 0.74).
   Cause: each code carried different tails of the pulses of the code before.
   Fix: every code starts 9 UI after the one before, and the first code gets a pulse pair ahead of
   it, so each code carries the same tails.

Interpolator decode warned by Icarus
   Symptom: with the interpolator's selects and signs decoded in an always_comb block of rx_core,
   iverilog printed "sorry: constant selects in always_* processes are not fully supported" at
   each part-select of pi_code, so the RTL build was no longer clean.
   Cause: Icarus 13 does not take a constant part-select of pi_code inside always_comb.
   Fix: the decode is written inside the always_ff block that registers the controls, as the
   thermometer code was before.

Comparator trim by the sequencer's search
-----------------------------------------

Trims at code 0 in the operating point
   Symptom: the first deck of the sequencer's search started every trim ladder at code 0 (replica
   gates at 73 and 167 mV instead of 121 and 119 mV at tt), so its first trials would have voted on
   a step of 32 codes.
   Cause: d_cosim holds every output low in the operating point, before its first transient call,
   although the search starts from the reset code 32.
   Fix: the top trim bit of every comparator leaves the wrapper inverted and is bridged with swapped
   levels, so a low output is code 32 and the operating point holds the reset code.

Longer time step in the search deck
   Symptom: with its largest step raised from 1.5 to 25 ps, the search deck stopped on a time step
   too small at 0.137 ns, the first evaluation, at tt.
   Cause: as in the lane, Newton fails on a long step into a latch's evaluation, and ngspice takes
   one largest step for the whole run.
   Fix: none. The deck keeps 1.5 ps. With every clock held off it cost 3.3 CPU s a simulated ns at
   1.5 ps against 5.7 with the clocks running, so holding the clocks off outside the voted words
   would save about a fifth. It is not done, because the clocked comparators move their trim nodes
   by kickback (about 4.5 mV common mode on the replica gates at tt).

Search test blind to the vote window
   Symptom: on 30 offsets drawn at random, the test of the bench's search against rx_core still
   passed with sub-ADC A's votes taken one cycle early.
   Cause: few random offsets put a vote near the edge of the majority, so a shifted window seldom
   changes a code.
   Fix: the test places four offsets of each sub-ADC where a vote one cycle early ends on another
   code and four where one cycle late does. A shift of either window, a vote of four and a wrong
   next trial bit each fail it now.

Trimmed offset under the sequencer's votes
   Symptom: the worst trimmed offset rose from 2.5 to 4.5 mV at tt and from 3.5 to 5.5 mV at ss_hot
   when the static search gave way to the sequencer's.
   Cause: the first-cut trim ladders still move during the voted word. On the trial from code 44
   to 42, a11 read 11111000 at tt and dropped the bit, and a8 tied 4 to 4 at ss_hot on the trial
   from 16 to 24.
   Fix: none in the bench. The row is met, and the trim that settles a step of 16 codes within
   0.5 mV before the first voted decision (R23) removes the cause.

Comparator with a buildable trim
--------------------------------

Single-ended trim asymmetric
   Symptom: with one ladder on an 8-fin replica gate over 0.075 to 0.165 V and the other gate at
   0.12 V, the reach of a7 at tt was +101 mV and -78 mV about code 32, and the step fell from
   3.4 mV at code 0 to 2.2 mV at code 63.
   Cause: a low replica gate draws more current a volt than a high one, and the input pair needs
   more than a proportional difference to balance a large trim current. A 12-fin replica over
   +-32 mV gave the same reach (+100 and -81 mV), so the input pair sets most of it.
   Fix: the 8-fin replica over +-50 mV, 81 mV on the shorter side at ss_hot and ss_cold (worst of
   30). The low codes carry the steepest steps.

Steepest trim steps over 4 mV
   Symptom: with the ladder over 0.07 to 0.17 V about side b's 0.12 V, the mean step from code 0
   to 32 reached 4.22 mV at ss_cold and at the fast corners (schematic, CI run of 100ac59), over
   the 4 mV that keeps a trimmed comparator within 2 mV, while the shorter side reached only
   81 mV at ss. Two replica sizes (8 and 12 fins, above) left the same asymmetry.
   Cause: the window was centred on side b's gate in volts, but a low gate moves the threshold
   more a volt, so code 32 was not where the trim adds no offset, and the low codes ran further
   and steeper than the high ones.
   Fix: the window moved up to 0.080 to 0.173 V, so side b's 0.12 V falls at code 27 (the balance
   code), where the reach is about equal on both sides. The comparator bench now measures the raw
   offset and the reach at the balance code. On the schematic of 3a2d936, run by signoff sim at
   each corner, the steeper side's mean step was 3.44 to 3.89 mV and the reach 81 to 87 mV on the
   shorter side, with trimmed offsets of 2.5 to 4.5 mV.

Slow output latch
   Symptom: 65 ps for 2 mV at ss_hot, with ya falling 7 ps after xa and outp falling 22 ps after
   outn rose.
   Cause: set pull-ups on each output against a cross-coupled keeper, behind balanced 3-fin
   buffers that trip at mid-supply, and a 3-fin keeper pull-down for the falling output.
   Fix: buffers with a 6-fin pull-down and a 1-fin pull-up, which trip low, and a 5-fin keeper
   against 12-fin set devices, 54 to 57 ps. A NAND latch behind the same buffers (29 devices)
   took 59 ps.

Core without input-node resets
   Symptom: with only xa and xb reset, comparators missed decisions on a 2 mV alternating input.
   Cause: da and db then drain only through the latch pair and keep part of the last decision.
   Fix: the da and db pull-downs stay.

Output stacks loading the buffers
   Symptom: with a NAND latch of 10-fin and 14-fin pull-down stacks, comparators at ss_hot decided
   the same way on a 2 mV alternating input.
   Cause: ya and yb take the Miller charge of stacks whose outputs move with the held decision,
   and the 6-fin buffers pass it back to xa and xb.
   Fix: 6-fin stacks, until the keeper latch above took the NAND latch's place.

Kick left on the replica gates
   Symptom: at ss_hot with 3 fF or 6 fF on each replica gate, many comparators decided one way on
   a 1 mV alternating input about the threshold that the in-run search had found.
   Cause: each decision kicks the replica gates by up to 75 mV at 3 fF, and the part that
   depends on the decision is not gone at the next evaluation.
   Fix: 10 fF on each gate with a 22 kohm ladder, after which every comparator at ss_hot follows
   1 mV. At ss_cold a few still do not, as in the comparator with the two 1 and 2 Mohm ladders.

Trim settling floor from the bench sources
   Symptom: the settling deck read 0.42 to 0.58 mV at every corner, and the difference between the
   stepped and the held copy stopped falling at 0.2 mV of gate voltage.
   Cause: the stepped copy took its trim bits through 1 kohm and the held copy from ideal
   sources, and the ladder's bit currents through 1 kohm move its output by about 0.2 mV.
   Fix: both copies are driven through the same 1 kohm, which leaves 0.003 mV at tt and 0.034 mV
   at ss_cold.

Comparator over its simulation budget
   Symptom: run in turn with the deck of the 45-device comparator on a shared machine, the
   30-comparator decision deck at tt took 0.70 of its CPU time with 29 devices and 0.57 to 0.60
   with 27 (seven runs each, 3.9 to 6.1 against 6.9 to 10.2 CPU s), which puts the 30 comparators
   near 17 CPU s a simulated ns in the lane against 15.
   Cause: 27 devices against about 23. The output needs buffers that keep the held decision off
   xa and xb, and a static latch after them.
   Fix: none yet. A latch of four devices whose pull-ups are supplied from ya and yb (25 devices)
   took 106 ps for 2 mV at ss_hot, since each rising output then pulls through two p-devices in
   series.

Lane operating point with every interpolator control low
   Symptom: with the hand-written interpolator, the lane deck at ff_cold stopped in its operating
   point (gmin and source stepping failed, time step too small at the first time point). With
   the initial conditions of the trim ladders or of the duty loop left out it converged, and with
   the duty loop started at 0.36 or 0.38 V in place of 0.366 V too, so the point was marginal.
   Cause: d_cosim holds every output low in the operating point. With all selects and their
   complements low, every cell of the interpolator is off and both pass devices of each phase
   conduct, which leaves the cell sources floating.
   Fix: the complements leave the co-simulation wrapper inverted and are bridged with swapped
   levels, so the operating point holds code 0, as it did before the decode moved into rx_core.

Phase scan at an end of its codes at ff_hot
   Symptom: with the 27-device comparator and the hand-written interpolator, the lane at ff_hot
   stopped with the model's widest eye at code 34, the end of a scan centred on the lane's code 42.
   Cause: the Mueller-Muller detector on 4-bit raw codes is zero over a band of about five codes,
   and the new trims put the lock six codes late of the model's widest eye (code 36).
   Fix: the scan is centred on the model's widest code within 16 codes of the lane's code, found
   from the model's held values at every code. The lane's distance from the widest eye stays in
   its margin.

Wire setting applied to every long net
   Symptom: the track-and-hold and cal benches at ``wire`` 2 loaded each sampler clock with
   45 fF, and the comparator bench's trim decks scaled the clock and output wires with their
   ``wire`` argument, so a study at ``wire`` 2 would have doubled the clock tree's load as well.
   Cause: circuits/wires.sp multiplied every long net by ``wire``, and two decks wrote the clock
   wire out as ``15f*wire``.
   Fix: only the CTLE output, the hold nodes and the interpolator output follow ``wire``. The
   clock wire (15 fF) and the comparator output wire (3 fF) keep their stated loads, and the
   setting comes from ``geoflash.wires`` (2, or signoff's ``--at wire=1``).

Capture deck operating point with the sub-ADC clocks enabled
   Symptom: the capture deck, both sub-ADCs clocked from the interpolator and clock driver with
   1 Tohm on every node, failed its operating point at tt (gmin and source stepping failed, time
   step too small in the transient operating point).
   Cause: with the enables high at time zero and the bench clocks at their common mode, both
   interlocked track-and-holds and every comparator sit at rest halfway, as in the aperture deck.
   Fix: the sub-ADC clocks are enabled 0.5 ns after the operating point, as in the aperture deck.
   With 1 Gohm on every node, as there, the operating point then failed at ff_cold, and with
   1 Tohm, as in the lane, it holds at every corner.

Comparator thresholds in the sub-ADC at midscale trim
   Symptom: with both sub-ADCs at trim code 32 and the input 2 mV either side of each tap pair's
   difference, corrected by the replica's 0.5 mV, comparators 0 to 6 read 0 on both sides and 8
   to 14 read 1 at tt, so no small decision changed their outputs.
   Cause: the hold nodes move by about 10 mV while the fourteen other comparators resolve, in the
   direction of their common decision, so each threshold sits up to 9.5 mV from its tap pair at
   tt, 15.6 mV at ff_hot and 22.6 mV at ff_cold, growing toward the ends of the ladder. The calibration sees the same
   kick, because it ties the hold nodes to tap pair k while comparator k is trimmed.
   Fix: the capture bench finds each comparator's threshold in its own deck by a successive
   approximation over runs before it places the small inputs. Five runs from an 8 mV step reach
   15.5 mV, and at ff_hot one comparator ended within 1 mV of that, so six runs from 16 mV are
   taken, which reach 31.5 mV.

Lane operating point at ss_cold with the doubled wire loads
   Symptom: in the wire study, the lane deck at ss_cold with `wire` 2 stopped in its operating
   point (gmin and source stepping failed) with 1 Tohm on every node, as the deck at ff_cold had
   before the interpolator's complements were inverted.
   Cause: the operating point of the whole lane, with every trim ladder and the duty loop held by
   initial conditions, is marginal; singular-matrix warnings named ladder taps, a comparator's
   integrating node and keeper drains.
   Fix: 10 Gohm on every node (70 pA at most, as on the front-end deck benches). The operating
   point of the lane deck then converged in dynamic gmin stepping at all five corners at both wire
   settings, tried on the study's own decks cut to 5 ps. Holding the trim nodes and the duty loop
   by .nodeset in place of .ic also converged, but would start the duty loop away from its running
   level.

Capture deck stopped inside a full-scale input edge
   Symptom: in CI after the doubled wire loads were limited to the sampling network and the
   interpolator output, the capture bench stopped at tt on a time step too small at 3.42 ns,
   inside a 15 ps full-scale input edge, and at ff_cold in one of its threshold searches. Its
   rows were reported only, so CI passed with them unmeasured.
   Cause: the clock wires were no longer doubled by the deck's `wire` setting, which moved the
   clock edges, and the deck's 2 ps largest step at tt let Newton fail in that edge; 10 Gohm on
   every node, a looser abstol and a larger gmin each still failed there.
   Fix: the capture decks run a 1 ps largest step at every corner, and the bench then ran at all
   five corners (about 250 CPU s a corner). The setup and hold rows are now binding project rows
   with a least value of 0 ps, so that a capture bench that stops fails CI.

Capture bench out of time on the CI host
   Symptom: the CI run of 5ee1d4a on the project's CI host failed after 2310 s and 232 CPU
   minutes: the capture bench had not finished at tt within its 13 minutes, which were three
   times its time on the machine where the earlier figures were taken.
   Cause: on a machine of the CI host's kind every ngspice deck runs four to five times slower
   than on that machine (the lane deck 563 CPU s at tt against 102, the comparator bench 605
   against 167), while the Python tests take about 3 minutes on both. The capture
   bench's six search decks take about 3 minutes each there, and the bench about 25 at tt.
   Fix: every bench's time-out is three times its time measured on a machine of the CI host's
   kind. Two cheaper searches were tried at ss_hot and ff_cold on the capture bench of be410ed and
   dropped: a 2 ps largest step stopped on a time step too small in the third search deck at
   ff_cold, and a lead of 4 periods in place of 8 moved comparator 0's threshold by more than the
   2 mV small input, so the capture deck read a wrong decision at ss_hot.

Capture judged from inside the search
   Symptom: the first capture bench of one run, the search and the capture sequence in the same
   deck, failed at tt: output b14 moved before the first launch.
   Cause: the judged part starts at the input change to -150 mV, which falls about 35 ps after
   sub-ADC B's launching edge. B's evaluation of the last search trial was still moving its
   outputs after that change, before any judged launch of B.
   Fix: each sub-ADC's output edges are taken from its first judged launch on. Re-judged on the
   same waves, every figure lay within 0.2 ps of the CI run of c13d7bc.

DFE decision chain through 16 adders
   Symptom: the routed rx_core missed setup by 11.5 ns at the slow corner on a 2 ns clk_word
   path through the DFE.
   Cause: the DFE selected between the two sums of each sample with the previous decision, and
   synthesis (Yosys ``opt_share``) merged the two into one adder with a selected operand, so every
   sample's adder sat in the decision chain.
   Fix: the chain selects between the two sign bits, and the sums are selected beside it for the
   data levels; proven equal to the old module by Yosys's equivalence passes. The floorplan report
   no longer lists the DFE among the failing paths.

Ones count in the clk_adc domain
   Symptom: the routed rx_core missed setup by 0.56 ns at the slow corner on the capture's ones
   count, and by 0.73 ns before the count became a tree.
   Cause: the count of 15 comparator outputs, five full adders deep, sat between two clk_adc
   registers, about 420 ps at the slow corner on RVT cells against a 250 ps period.
   Fix: the raw thermometer words go through the demux, and the count and the cal readback are
   formed in the crossing from the hold registers to the clk_word registers, which has 1 ns.

Run enable with the word reset's fanout
   Symptom: the first timing estimate of the new capture put 2.4 ns on the run enable's path
   (-1108 ps).
   Cause: the run enable was taken from the last flip-flop of the clk_word release, and synthesis
   merged a twin of it with that flip-flop, so the enable sat behind the unbuffered reset net of
   every clk_word register.
   Fix: the enable takes word_ready, a register one word behind the release, so the replay's
   first word moved by eight clk_adc edges (LEAD_CYCLES and FIRST_WORD_RISING).

Run enable into the falling-edge capture
   Symptom: the run enable reached early_a, which is clocked on the falling edge, in half a
   period, and the estimate missed it by 154 ps.
   Cause: early_a was gated by the enable, although raw_a reads it only while the datapath runs
   and always from the falling edge just before.
   Fix: early_a takes every sample, with neither enable nor reset.

Run enable into every raw word
   Symptom: the first routed run of the new capture missed setup by 28.6 ps at the slow corner,
   from the run enable to the shift registers of the demux, and 533 clk_adc endpoints were within
   20 ps of failing after global routing.
   Cause: the enable gated about 270 raw, late and shift registers within one clk_adc period,
   through a buffer tree behind a multiplexer at each register.
   Fix: the raw words shift on every edge with neither reset nor enable, and only hold and the
   load count wait for the enable. A word that is not valid can now differ from the one before,
   so the comparison with the reference capture holds the valid words and their cal readback.

Word reset net over the slew limit
   Symptom: the same routed run left 79 pins at the slow corner and 192 at the fast corner over
   the 320 ps slew limit, every one on the clk_word reset net, by up to 85 ps.
   Cause: the repair steps buffered the net to the limit on the placement's estimate of its
   wires, and the routed wires came out slower.
   Fix: the constraints set a 200 ps transition target for the repair steps.

Trim wait check blind in Verilator
   Symptom: the model's new check of the trims' wait first reported waits of 46 ns and then
   -3.5 ns.
   Cause: Verilator did not re-run an ``always @(...)`` block that reads none of its own
   signals, and the copy of the 196 control bits was declared one bit short.
   Fix: the change is found at each clk_word edge against a copy of all 196 bits.

New interpolator code at B's edge
   Symptom: letting the model time sub-ADC B's edge after a load from the new code made the logic
   bench's phase hold at +100 ppm read 4.1 codes against its limit of 4 (3.78 before).
   Cause: the code instant moved half a period earlier than the model had taken it.
   Fix: the model reads the new code at B's edge and times the next period from it, as before,
   and a test states that half-period step beside the RTL's load edge.

Latency test on samples that never became valid
   Symptom: with the longer release, the latency test paired marked samples with words and read
   9.4 words.
   Cause: it marked samples captured before the first load of hold, which never reach a valid
   word.
   Fix: it marks only samples captured after the first load.

Hold load at the slow corner
   Symptom: the routed run of 202839e missed setup at the slow corner by 10.4 ps from hold_load
   to the hold registers, and the run of 385bc02 by 3.2 ps after hold was split between two load
   registers. Two runs had left 2 and 44 pins over the 200 ps slew target on the word reset net.
   Cause: one register's x1 output drives the select of 120 to 240 multiplexers through four
   buffer stages within a clk_adc period, and its clock arrives 16 ps after the hold registers'.
   The repair buffered to the global route's estimate, which the detailed route exceeded.
   Fix: the split of hold and a 20 % slew and capacitance margin for the buffering removed every
   slew violation. Sixteen kept copies of the load register, one for each word of each sub-ADC,
   fed from a decode made one edge early, closed setup (+6.4 ps in run 4 by hand). Copies that
   decoded the divider's phase each on its own had stalled the repair after the tree at -16.1 ps
   on their own inputs.

w1 and the DFE tap on one cursor
   Symptom: on a pulse with a strong first post-cursor, both banks adapted w1 to -12 and the DFE
   tap to 12, 4 and 10 steps from the least-squares weights of -8 and 22, and the logic bench
   passed a DFE update of the wrong sign.
   Cause: w1 votes on the sign of x[k-1] and the DFE tap on the decision s[k-1], which agree while
   the raw eye is open, so the two votes are exact complements and the pair settles at w1 = -dfe.
   Fix: none in the logic yet. The bench compares every weight with the least squares, lists w1
   and dfe as misses, and catches the wrong-sign update through w2. Holding w1 at zero was tried
   once and left dfe at 32 against 22.

Half-period path into the rising edge
   Symptom: a second CI run of the release commit ended at -2.4 ps of setup at the slow corner,
   where the recorded run had +4.8 ps, and four routed runs of one RTL ended between -2.4 and
   +6.4 ps, each on u_capture.early_a (falling edge) into u_capture.raw_a (rising edge).
   Cause: a bare flip-flop to flip-flop path of 125 ps between the two edges of clk_adc leaves
   about 25 ps at the slow corner once a clock-to-output of 88 ps and a setup of 12 ps are taken,
   and the flow's synthesis output differs from run to run, so the tree's skew on that path, and
   the verdict, followed the run.
   Fix: sub-ADC A stays on the falling edge through its demux and hold, and its loads take their
   phase from one register pair (hold_early_a into hold_phase_a), timed with clk_adc high for
   45 %. clk_adc carries 22 ps of setup uncertainty, so the repair aims at room for the spread.
   A first routing kept reset on the pair, and synthesis merged hold_early_a with hold_early,
   so the pair's launch drove nine loads through an inverter into a flip-flop with reset and a
   25 ps setup: -28.7 ps after global routing, stopped there. The pair without reset and with
   its own kept register, and the word load copied four times for the interpolator registers
   (-23.5 ps on its 68 enables in that run), routed with every row met (:doc:`flow`, runs 5 and 6).

Routed clock tree in the co-simulation
   Symptom: once the wrapper delayed clk_adc and the comparator outputs, the preload test read
   unknown outputs, and a record started later than time zero.
   Cause: each delayed copy started unknown and followed only changes of its pin, so an input
   that never changed stayed unknown, and the clock's first known level arrived one latency late.
   Fix: each copy takes its pin's first known level at once and delays every later change.
