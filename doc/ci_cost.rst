CI cost
=======

The aim: CI finishes inside its 120-minute limit on a machine with only 2 cores, so its summed CPU
time stays under about 180 minutes, and every bench's ``minutes`` holds three times its measured
time. The CI run of f97a9ff met both, with 65 CPU minutes and 839 s of wall time on 8 cores, and the CI
run of 100ac59, with the doubled wire loads, the capture bench and two planted faults, with 61 CPU
minutes and 740 s. On the project's CI host, whose machines run ngspice four to five times
slower, neither holds (The CI host, below). CI has not been run on a 2-core machine. This page keeps
the CI runs, the attempts at the cost and the analysis. Every figure below is from a CI run (``.ci/run`` in a fresh clone, 8 cores) or from the
run named beside it.

CI runs
-------

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - Summed CPU
     - What the lane ran
   * - 2b5969e (on another 8-core machine, as reported with the review of the first lane)
     - 110 min
     - 575 min
     - probe run and lane deck of 288 bits; the comparator bench ran out of its 30 minutes at tt
   * - dd7d283
     - 6100 s
     - 567 min
     - trim search, pulse deck, aperture deck, lane deck of 16 words
   * - 4a08962
     - 4971 s
     - 557 min
     - as dd7d283; the model bench added
   * - 511adf4
     - 6138 s
     - 662 min
     - block measurements and model bring-up, lane deck of 16 words, model replay
   * - 3d62d92
     - 5613 s
     - 577 min
     - as 511adf4; the front-end decks with their shunt (attempt 4)
   * - fd7874b
     - 4306 s
     - 418 min
     - block measurements with the in-run offset search, model bring-up, lane deck of 35.8 to
       36.0 ns from a settled start with the replay of rx_core, phase scan of R5, model replay
       (attempts 5 to 7)
   * - f97a9ff
     - 839 s
     - 65 min
     - as fd7874b, with the comparator of 27 devices and its trim by the sequencer's search, and the
       interpolator written by hand (attempts 8 and 9)
   * - d5162f4
     - 775 s
     - 62 min
     - as f97a9ff, with every bench's ``minutes`` set to three times its longest run there; every
       figure as in f97a9ff
   * - 4835d44
     - 714 s
     - 58 min
     - the doubled wire loads, two planted faults and the capture bench added; the capture bench
       stopped at tt and ff_cold, and its reported rows let CI pass (:doc:`failures`)
   * - 100ac59
     - 740 s
     - 61 min
     - as 4835d44, with the capture decks at a 1 ps step and their setup and hold rows binding;
       every row met but the flow's, both faults caught
   * - 5ee1d4a
     - 762 s
     - 63 min
     - as 100ac59, with the trim decks' run step and the supply lines of the capture and aperture
       decks shared; every figure as in 100ac59
   * - 5ee1d4a, on the project's CI host
     - 2310 s
     - 232 min
     - as above; failed, since the capture bench had not finished at tt within its 13 minutes
   * - 26713e3, on a machine of the CI host's kind, with a flow run on three of its 8 cores
     - 4085 s
     - 315 min
     - the comparator trim re-centred, the time-outs of that kind of machine, a third circuit fault;
       every spec row but the flow's met; the faults check stopped at the third fault, whose model
       runs at ss_cold and ff_cold failed an assertion
   * - c13d7bc, on a machine of the CI host's kind
     - 3923 s
     - 346 min
     - as 26713e3, with a model run that fails an assertion reported as the design's failure; 707
       tests passed, every spec row but the flow's met, the three faults caught, every figure as
       in 26713e3
   * - c387139, on a machine of the CI host's kind
     - 2677 s
     - 252 min
     - the capture bench in one deck, the comparator bench's trials ended at their last vote, the
       block measurements shared by the lane and model benches, the trim fault on a short bench and
       a logic fault (attempts 11 to 15); 777 tests passed, every spec row but the flow's met, the
       four faults caught in 72 s, every figure as in c13d7bc but the capture bench's, which lie
       within 0.2 ps of it

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - The lane's probe run (100 bits whose only use was the pulse response and the sampling
       instants) replaced by a pulse deck of the front end into both clocked track-and-holds and an
       aperture deck; 16 words compared after settling in place of 288 bits
       (:doc:`failures`, Probe run and lane length)
     - About a quarter of the first lane's 35 CPU minutes a corner went with the probe; the lane deck
       itself stayed at 5.8 to 7.1 CPU s a simulated bit time.
   * - 2
     - reltol 2e-3 in the lane deck
     - 9 % less CPU on a 64-bit run at tt, with the margin unchanged.
   * - 3
     - A longer largest time step (3 ps at tt, 2 ps at ff_cold) and, at 2 ps, a charge tolerance of
       1e-16 C and 1e-17 C (:doc:`lane_attempts`, attempt 3)
     - Every longer step stopped on a time step too small at a comparator's evaluation edge; 1e-17 C
       held but took more time points than a 1 ps step. The step stays at 2 ps (1.5 ps at ff).
   * - 4
     - A 10 Gohm shunt on every node of the front-end deck benches, whose operating point at -40 C
       had come only from ngspice's transient fallback (:doc:`failures`, operating point of the
       front-end deck benches)
     - ctle_dc takes 14 to 23 CPU s a corner in place of 15 to 25 CPU minutes at ss_cold and
       ff_cold (CI run of 511adf4), about 30 CPU minutes less a CI run.
   * - 5
     - Every comparator offset found inside one transient: a d_cosim state machine steps each
       comparator's input every clock cycle by its own decisions, 45 rows a deck, in the comparator
       bench and in the block measurements of the model bench and the lane (:doc:`failures`,
       offsets at the trim ends)
     - On a machine loaded to 5 or 6 cores, the comparator bench at tt fell from 725 to 535 CPU s
       and the block offsets (90 rows) from 545 to 292 CPU s.
   * - 6
     - The aperture and interpolator decks change the code a fixed time before a crossing of the
       interpolator output and read 1.5 to 2 crossings a code, boundary codes longer; the duty loop
       starts at the level where two short runs put its drift at zero, 3 ns before the first code
       (:doc:`failures`, edges moved by the next code change)
     - The interpolator bench simulates 63.5 ns in place of 87.1. On the loaded machine it took
       1048 CPU s at tt in place of 1136, because every time point cost about a quarter more there
       than in the run before the change; the lane's aperture deck took 386 CPU s in place of 417.
   * - 7
     - The lane deck starts settled (trim ladders at their codes and the duty loop at the aperture
       deck's level by initial conditions, the interpolator at its code from time zero), counts
       from the first sample whose pulse span has been sent, and ends once the sample after the
       last counted one is captured; rx_core is replayed in Icarus on the recorded captures
     - 35.8 ns at tt and 36.0 at ff_cold in place of 46. On the loaded machine the deck took
       2119 CPU s at tt (7.39 CPU s a bit time) and 2028 at ff_cold, where the aperture deck of the
       same run took 1.43 times its CPU in the CI rerun of ceaaac9.
   * - 8
     - The interpolator written by hand around one unit cell of 7 devices (tail, two steering
       switches, two pairs), with its quadrant decode, the XOR and its RC and the thermometer
       inverters moved into rx_core as registered selects and signs with their complements: 233
       devices in place of 449
     - Runs side by side at tt on the same machine, timed by ngspice's rusage: the interpolator
       bench's stepped-code deck (58.5 ns, 35 527 time points in both) took 52.3 CPU s against 77.5
       for the generated interpolator, 0.89 against 1.33 CPU s a simulated ns. The interpolator,
       clock driver and bias alone over 18.5 ns took 13.4 and 14.3 CPU s against 23.0 and 21.0 in
       two runs each, a ratio of 0.58 to 0.68, where 6 of 11 CPU s a simulated ns is 0.55. Every
       row of the interpolator bench held at the five corners.
   * - 9
     - The comparator redesigned with a trim that can be built: one R-2R ladder of 150 and 300 kohm
       on the side-a replica gate and a midscale divider on side b, no trim-bit inverters, and an
       output stage of skewed buffers, set pull-ups and a keeper, 27 devices in place of 45
       (:doc:`failures`, Comparator over its simulation budget)
     - Run in turn with the 45-device comparator on a shared machine, its decision deck took 0.57
       to 0.60 of the CPU. In the CI run of f97a9ff, with both redesigned blocks, the lane deck took
       0.54 CPU s a bit time at tt against 6.12 in the run of fd7874b, and CI 65 CPU minutes
       against 418.
   * - 10
     - The capture bench's six threshold searches with a 2 ps largest step and a lead of 4 periods
       in place of 1 ps and 8 (:doc:`failures`, capture bench out of time on the CI host)
     - The search decks ran about twice as fast, but at ff_cold the third stopped on a time step too
       small, and at ss_hot the shorter lead moved comparator 0's threshold by more than the 2 mV
       small input, so the capture deck read a wrong decision. Dropped.
   * - 11
     - The comparator bench's trim search ends each trial at the first rising clk_adc edge after
       its last vote (cycle 19) in place of the sequencer's 32 cycles, so its deck simulates 26.4 ns
       in place of 42.6. The votes keep their place after each step, and every step starts from
       trim nodes that have settled for 19 cycles in place of 32.
     - Run once at tt and once at ff_cold on a machine of the CI host's kind, one core each, the
       bench took 506 and 521 CPU s, against 689 at tt in the CI run of c13d7bc and 673 at ff_cold
       in that of 26713e3. Its search deck took 301 and 315 CPU s by ngspice's count, against 527
       at tt in c13d7bc, and its other decks 206 CPU s at tt against 162. Every figure at both
       corners is as in c13d7bc (trimmed offset 2.5 and 4.5 mV, reach 87 mV, steepest step 3.67 and
       3.89 mV). The other three corners were not run.
   * - 12
     - The planted fault of the swapped trim replica gates held to row
       ``comparator_trim_reach_nominal`` of a short bench (``comparator_reach``: three comparators
       without mismatch at codes 0, 27 and 63 in one transient) in place of ``model_bits``, for which
       the faults check reran the model bench (block decks and model runs) at the five corners
     - On a machine of the CI host's kind the new bench took 3.1 CPU s at tt (2.4 to 4.5 over the
       five corners in two rounds of ``signoff sim``), against about 22 CPU minutes and 12.5
       minutes of wall time for the model bench at five corners, two at a time. On a patched copy it
       printed a reach of -98.12 mV at tt and at ff_cold and exited normally, so the row fails on
       its limit. The faults check itself was not run.
   * - 13
     - The capture bench's six search decks and its capture deck run as one deck: a d_cosim state
       machine sets the input each period, finds sub-ADC A's thresholds by the same successive
       approximation (6 steps from 16 mV, one comparator a period in turn) and then runs the
       capture sequence about them; 33.8 ns with one lead in place of about 50 ns with seven
     - At tt on a machine of the CI host's kind, shared with other runs, the deck took 1053 CPU s
       by ngspice's count (31 CPU s a simulated ns) against 1319 for the seven decks in the CI run
       of c13d7bc (27 a simulated ns). Re-judged on the same waves after a mend of the judge
       (:doc:`failures`, capture judged from inside the search), every window figure lay within
       0.2 ps of c13d7bc and the largest threshold shift was 12.64 mV against 12.66.
   * - 14
     - The lane and model benches share their block measurements (aperture, offsets, pulse,
       clip, noise and ladder decks) within one signoff run: the first to reach a corner measures,
       and the other waits on a lock and reads the result, matched on a digest of the corner's
       header and netlist, the supply, the wire setting and every deck source
     - About 230 CPU s at tt and some 20 CPU minutes over the five corners in the CI run of
       c13d7bc, the model bench's share; tested on stand-in measurements, with the whole run left
       to the CI run below.
   * - 15
     - The logic fault added, and the trim fault held to a short bench (attempt 12); the capture
       bench included second in signoff/geoflash.toml, so that signoff starts it after the benches
       of the locked rows and before the short decks
     - The capture bench started 23.6 minutes into the sign-off in the CI run of c13d7bc, after
       every short deck.
   * - 16
     - The lane and model benches each measure their own blocks again, with no folder shared
       between them (attempt 14 undone, since benches share no results)
     - About 20 CPU minutes more over the five corners, the model bench's block decks; measured
       in the CI run of the README.
   * - 17
     - The comparator bench's search trials end on the edge of their last vote (18 clk_adc cycles
       in place of 19), each offset search takes a narrow bracket first on the same grid and
       searches the rows that run off it again over the wide one, and the decision and settle
       decks end 80 ps after their last timed edge; only the settle deck takes the lane's longer
       step at tt and ss
     - Run at the five corners on this machine, loaded to about seven cores, beside the unchanged
       bench: 6.5 to 9.6 % fewer Newton iterations weighted by device count (92 994 to 84 990 at
       tt), and 325 to 370 CPU s a corner against 359 to 450. Every printed figure and every trim
       code is unchanged at every corner. The search deck alone stays about 65 % of the bench,
       25 ns of 30 comparators at its 1.5 ps step, about 18 CPU minutes over the five corners, so
       the line of 20 cannot be reached with the sequencer's search run in transistors at every
       corner.
   * - 18
     - Larger steps in the comparator bench's decks (2, 2.5, 3 and 5 ps, with gear, itl4 = 40 and
       xtrtol = 7), reltol 2e-3, one warm-up cycle fewer in the settle deck
     - At 2 ps a trimmed offset moved by 2 mV and a comparator of the decision deck stopped
       following its 2 mV input; 2.5 ps and more stopped on a time step too small; reltol saved
       3.5 %; the warm-up moved the settle figure. None kept.
   * - 19
     - The capture deck's bench quadrature clocks as behavioural sources of the same waveform, so
       that their corners set no breakpoints (each pwl corner cut the step to a tenth for about
       four points)
     - 8 to 9 % fewer time points at tt, ss_hot and ff_cold (39 241 to 35 554 at tt), every
       figure within 0.35 ps. Also tried and dropped: sub-ADC B reduced to its load during the
       threshold search (A's thresholds moved by 2 mV), a 2 ps step (stopped on a time step too
       small at 33.17 ns), the sample clock as a behavioural source as well (a wrong 2 mV decision
       at ff_cold) and reltol 2e-3 (1.8 %). The deck costs about 5.3 CPU s a period at tt, and the
       line of 25 allows about 57 periods a corner, fewer than the lead and the search's 90 trials.

The CI host
-----------

The CI run of 5ee1d4a on the project's CI host failed after 2310 s and 232 CPU minutes, where the
same commit had taken 762 s and 63 CPU minutes on the machine of the runs above: the capture bench
had not finished at tt within its 13 minutes. On a machine of the CI host's kind every ngspice deck
runs four to five times slower than on that machine, while the Python tests take about 3 minutes on
both. The benches below were run there one corner at a time on a clone of be410ed and of e35ee40,
with no other run on their cores, and timed by the benches' own CPU figures.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU s, machine of the CI host's kind
     - CPU s, CI run of 100ac59
   * - lane (deck, block measurements, model, phase scan)
     - 807, of which the deck 563
     - 185, of which the deck 102
   * - capture
     - about 1500 (1240 at ss_hot, 1364 at ff_cold)
     - 202
   * - comparator
     - 605 to 706 over the five corners
     - about 110
   * - interpolator
     - 240
     - about 47
   * - sub_adc_cal
     - 60
     - about 13
   * - logic (model build and runs)
     - 64
     - no corner

Scaled to five corners, with the fast corners up to a third dearer, CI needs about 390 CPU minutes
on a machine of that kind with the model fault's five model runs (346 in the CI run of c13d7bc): the capture bench about 125, the
lane about 75, the comparator 57, the model and the faults about 45, the interpolator 22, and the
tests, build, short decks and logic about 20. On 8 cores that is within the 120 minutes; on 2 cores
it is not, and the plan's 180 CPU minutes for the analog and model benches are exceeded by the
capture bench, which the plan did not price, and by the comparator bench, which runs the
sequencer's search in transistors (42.6 ns of 30 comparators in that run, 26.4 ns since attempt
11) against a line of 12. Every bench's ``minutes`` is now three times its time on a machine of the
CI host's kind. The cost on 2 cores is not met.

After attempts 11 to 15 the CI run of c387139 on a machine of that kind took 252 CPU minutes and
2677 s on 8 cores: the capture bench 78.2 CPU minutes, the lane 79.1 (its deck 56.5), the comparator
43.8, the interpolator 25.2, sub_adc_cal 5.5, the model runs about 2.5 with their block decks read
from the lane's, and the tests, build, short decks, logic and the four faults about 17. The capture
bench began 13 minutes into the sign-off in place of 23.6, so the sign-off's last run, capture at
ff_cold, ended about 40 minutes in, and the faults check took 72 s in place of 753. On 2 cores of that
kind 252 CPU minutes need at least 126 minutes of wall time, so the 120-minute limit is still not
met, and the analog and model benches spend about 235 CPU minutes against the plan's 180.

On a machine of the CI host's kind the lane deck takes 15.7 CPU s a simulated ns at tt, against
4.32 in the CI run of f97a9ff. Which kind of machine ran fd7874b is not recorded, so the share of
the redesign in the tenfold drop below, and of the machine, is not known.

The flow in CI
--------------

The CI run of 2c34dbc on 8 cores of this machine included the flow for the first time: 3719 s of
wall time and 364 CPU minutes. The sign-off starts its runs in the order of the specification's
rows, and the flow's rows come after the lane's, so ``.ci/run`` starts ``make flow`` beside the
tests and the flow bench waits on the flow's lock. The flow took 53.9 minutes on three threads and
about 106 CPU minutes with its repairs, its gate-level activity run and the bench's second pass of
activity and reports. The flow bench ended 58.6 minutes into CI, six minutes after the last
analog bench (capture at ff_cold), so the flow sets CI's wall time on 8 cores. The analog and model benches took about 230 CPU minutes (capture 75.5, lane
78.7, comparator 37.5, interpolator 22.4, sub_adc_cal 6.3, model about 5.7), and the tests, build,
short decks, logic and five faults about 32. On 2 cores CI would need at least 182 minutes, so it
cannot finish with the flow inside there.

The CI run of 65d352a took 3593 s and 375 CPU minutes, with every spec row met and six faults
caught in 198 s. ``flow/run.sh`` kept its activity and reports once they were up to date, so the
flow bench's call after CI's own flow ended 6 s after the last report, and the flow took about 104
CPU minutes in one pass (the stock steps 101.2 by their logs). Its reports were done 55.4 minutes
into CI, a minute after the last analog bench (capture at ff_cold). The analog and model benches
took about 240 CPU minutes (capture 71.9, lane 82.2, comparator 44.3, interpolator 25.8, model 6.5,
sub_adc_cal 5.6), and the tests, build, short decks, logic and six faults about 34. On 2 cores CI
would need at least 188 minutes.

The CI run of ca08be9 took 3242 s and 333 CPU minutes, with every spec row met and six faults
caught in 210 s. The flow took about 89 CPU minutes (the stock steps 86.4 by their logs), and the
analog and model benches about 212 (capture 65.1, lane 68.9, comparator 31.3, interpolator 19.3,
model about 21, sub_adc_cal 5.7).

The CI run of 8935f00, whose sources differ from ca08be9 in documents and one SDC comment, took
3811 s and 415 CPU minutes, with every spec row met and six faults caught in 231 s. The flow took
about 105 CPU minutes (the stock steps 100.9 by their logs, detailed routing 80.7 against 63.5),
and the analog and model benches about 272 (capture 81.7, lane 90.9, comparator 40.9, interpolator
25.6, model about 26, sub_adc_cal 7.3). Every specification row outside the flow's printed the
value of the run of ca08be9, and each of these benches took 1.24 to 1.33 times its CPU there; the
decks are the same, so the difference is put down to the host, whose speed was not measured apart.
On 2 cores CI would need at least 208 minutes.

Analysis
--------

In the CI run of f97a9ff the lane took 22.7 CPU minutes over the five corners, of which the decks
14.2, its block measurements 5.0 and the phase scan 1.0; the comparator bench 14.8, the model bench
7.7, the interpolator bench 6.1, sub_adc_cal 1.5, and the tests, build, short decks and logic 12.2.
The lane deck ran at 4.32 CPU s a simulated ns at tt and 5.56 at ff_cold, against 49 and 59 in the
run of fd7874b, ten times less for a device count that fell by about a third (30 comparators of 27
devices in place of 45, and 233 interpolator devices in place of 449). The device count alone does
not explain it. The first-cut ladders put 1 and 2 Mohm against 0.15 fF on twelve nodes of every
comparator, and the generated interpolator held its quadrant decode with an RC behind it. Either
may have cost time points or Newton iterations, but no run here counted them or separated the two.

The block-group decks at tt printed 3.69 CPU s a simulated ns for the 30 comparators and 1.12 for
the interpolator with the clock driver and the track-and-hold gate logic, against the budgets of 15
and 6. The comparator bench took 14.8 CPU minutes against its line of 12, since it now runs the
sequencer's own search (42.6 ns of 30 comparators) and the trim settling deck, and 9.3 in the CI
run of 100ac59; the same benches cost up to half as much again when the machine is busier. The interpolator bench simulates 58.5 ns against the 32 ns that the plan priced
at one period a code, because every code must show a whole high pulse of ck_a and ck_b, but it took
6.1 CPU minutes against its line of 25.

In the CI run of 100ac59 the capture bench, which the plan did not price, took 16.9 CPU minutes,
the most of any bench, since its decks hold both sub-ADCs with their clock path at a 1 ps step.
