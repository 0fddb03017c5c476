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
     - Stopped on a time step too small at 44.2 ns, with 0 errors in the words written until then
       and singular-matrix warnings at comparator, hold and clock nodes.
