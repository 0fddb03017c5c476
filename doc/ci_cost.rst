CI cost
=======

The aim: CI finishes inside its 120-minute limit on a machine with only 2 cores, so its summed CPU
time stays under about 180 minutes, and every bench's ``minutes`` holds three times its measured
time. Neither is met: every bench's ``minutes`` now holds three times its measured time but the
lane's (115 minutes against up to about 50 measured). This page keeps the CI runs, the attempts at the cost and the analysis that
puts the aim out of reach of the present lane. Every figure below is from a CI run (``.ci/run`` in a
fresh clone, 8 cores) or from the run named beside it.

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

Analysis
--------

In the CI run of fd7874b the lane took 213 CPU minutes over the five corners, of which the decks
152, its block measurements 46 and the phase scan 12; the interpolator bench 67, the model bench
53, the comparator bench 37 and sub_adc_cal 20. The lane decks now simulate 22 % less time than in
the run of 3d62d92, but each cost more a bit time (6.12 against 5.43 CPU s at tt): runs on this
machine show every time point costing more when more runs share it, so a figure measured beside
other runs is an upper bound. Matrix load, the evaluation of the BSIM-CMG devices, takes 87 % of the
lane deck's analysis time. Runs of the block groups at tt put the 30 comparators at about 29 CPU s a
simulated ns, the interpolator and clock driver at about 11 and the front end at about 2. Five lane
decks of 36 ns at 42 CPU s a simulated ns and the corner mix of 5.7 are about 145 CPU minutes, so the aim of 180
needs the comparators and the interpolator at their device budgets (15 and 6 CPU s a simulated ns),
which the redesign of both blocks takes. The row stays unmet with the figure of the latest CI run.
