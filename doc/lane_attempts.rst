Lane attempts at ff_cold
========================

Each attempt at the stop of the transistor lane at ff_cold (0.735 V, -40 degC, passives at 0.85),
with its settings and what it printed. Attempts 1 and 2 ran the first lane with its probe run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settings
     - Result
   * - 1
     - Largest step 2 ps, gear, KLU, ``rshunt=1e12``; trims and probe as in the lane bench
       (PI code 41, main cursor 70.1 mV from the probe's pulse fit)
     - Stopped on a time step too small at 44.2 ns after singular-matrix warnings at comparator,
       hold and clock nodes. The 15 words written until then, read afterwards with
       ``geoflash.margin.lane_figures``, hold 240 bits with no error and a worst-bit margin of
       61.4 mV, one word short of the 254 bits of the row.
   * - 2
     - As attempt 1, with ngspice's default sparse solver in place of KLU, from the same trims and
       probe
     - Stopped at the same instant, 44.21 ns, so the solver is not the cause.
   * - 3
     - Thirty lane comparators alone at ff_cold with their bench clock driver, a 10 mV input
       alternating every cycle, 40 cycles (``geoflash.trim`` deck), largest step 2 ps, then the
       same deck with 1.5 ps, 1 ps, and 2 ps with a charge tolerance of 1e-16 C and 1e-17 C
     - The stop is reproduced without the channel, the front end and the logic: at 2 ps the deck
       stops on a time step too small at 0.65 ns, at the first decisions, and with 1e-16 C at
       2.65 ns. 1.5 ps runs the 40 cycles in 7 446 time points, 1 ps in 10 842, and 1e-17 C in
       8 817. One comparator at tt stops the same way with a 10 ps step and runs with 1e-18 C.
       Newton fails on the step into the evaluation edge and on every shorter retry, with no node
       named, so the step that enters the edge decides. The default charge tolerance of 10 fC
       never shortens it ahead of an edge.
   * - 4
     - The lane without its probe run (pulse deck, aperture deck, 16 words), largest step 1.5 ps at
       the fast corners, reltol 2e-3, interlocked track-and-holds and the duty loop, in the CI run of
       commit dd7d283
     - Ran to its end at 46 ns: 0 errors in 256 bits, worst-bit margin 52.8 mV, 3 114 CPU s for the
       lane deck.
