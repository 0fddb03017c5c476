Lane attempts at ff_cold
========================

Each run of the transistor lane at ff_cold (0.735 V, -40 degC, passives at 0.85) that did not give
its figures, with its settings and what it printed.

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
