CI cost
=======

The aim: CI finishes inside its 120-minute limit on a machine with only 2 cores, so its summed CPU
time stays under about 180 minutes, and every bench's ``minutes`` holds three times its measured
time. Neither is met: every bench's ``minutes`` now holds three times its measured time but the
lane's (115 minutes against up to 66 measured). This page keeps the CI runs, the attempts at the cost and the analysis that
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

Analysis
--------

Matrix load, the evaluation of the BSIM-CMG devices, takes 87 % of the lane deck's analysis time.
Runs of the block groups at tt put the 30 comparators at about 29 CPU s a simulated ns, the
interpolator and clock driver at about 11 and the front end at about 2, about 42 CPU s a simulated
ns in all. A lane deck runs 46 ns: 16 words after the logic's first valid word at 15 ns. So the five
lane decks alone cost about 5 x 46 x 42 s = 161 CPU minutes, nearly the whole aim, before the
block benches, the model bench and the lane's own block measurements. The step cannot grow
(attempt 3), the comparators cannot leave the lane (every data-path block is transistors there),
and the benches share no results, so the model bench and the lane each measure the blocks at their
corner. The aim needs a lane deck about four times cheaper a simulated ns, which no change tried
here gives; the row stays unmet with the figure of the latest CI run.
