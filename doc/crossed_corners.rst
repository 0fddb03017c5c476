Crossed corners
===============

The five locked corners pair each transistor process with the supply and the passives that move the
same way: slow transistors with the low supply and resistors and capacitors at 1.15 of nominal, fast
transistors with the high supply and passives at 0.85. The specification's ranges (0.7 V +- 5 %,
-40 to 100 degC, passives +- 15 %) also allow the crossed combinations. The shortest bench of every
block is run once at seven crossings, outside CI, before the corners count as closed. The locked
corners themselves are not changed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (degC)
     - rspread, cspread
   * - ss_hot_high_vdd
     - ss
     - 0.735
     - 100
     - 1.15
   * - ss_cold_high_vdd
     - ss
     - 0.735
     - -40
     - 1.15
   * - ff_hot_low_vdd
     - ff
     - 0.665
     - 100
     - 0.85
   * - ss_hot_fast_rc
     - ss
     - 0.665
     - 100
     - 0.85
   * - ss_cold_fast_rc
     - ss
     - 0.665
     - -40
     - 0.85
   * - ff_hot_slow_rc
     - ff
     - 0.735
     - 100
     - 1.15
   * - ff_cold_slow_rc
     - ff
     - 0.735
     - -40
     - 1.15

Running the crossings
---------------------

``tools/crossings.py`` (``make crossings``) writes a configuration under ``build/crossings/`` that
includes ``signoff/geoflash.toml`` and adds each crossing as a corner of its own, with its process,
supply, temperature and ``rspread`` and ``cspread`` parameters. Every bench then runs through
``signoff sim`` exactly as at a locked corner, with the same models, header and cells. The ``--at``
option of ``signoff sim`` cannot set ``rspread`` or ``cspread`` on a deck that does not name them
itself, so it cannot reach the passives opposite the transistors. The configuration also sets
``patience = 3``, because the benches' minutes leave little room over the locked corners' own run
times.

Each run is one call of::

    signoff sim build/crossings/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/CROSSING/BENCH/signoff

and keeps its console, its ``record.json`` (command, exit code, CPU seconds of signoff and its
children) and the bench's own folder. ``--bench`` and ``--crossing`` choose a subset and ``--jobs``
sets how many benches run at a time (one ngspice each). The verdict on each row is the line that
``signoff sim`` printed for it (``row NAME, met on the schematic: ...``), kept as printed. A run that
exits non-zero, or whose console holds no figure line or no row line, is recorded as failed with the
last lines of its console. ``--table`` writes ``build/crossings/runs.md`` from the records: every
run with its CPU, then the figure line and row lines that ``signoff sim`` printed for it.

The benches are those of the frontend, sampler, comparator and clock configurations: input,
ctle_ac, ctle_dc, ctle_step, track_hold (with its 45 % and 55 % duty copies), ref_ladder, th_cal,
sub_adc_cal, comparator, and the whole interpolator bench, whose step rows need every code. The
lane is not run at the crossings.

Results
-------

The figures come from the schematic (ASAP7 SPICE netlists with estimated wire loads, no layout).
They were printed by the runs above on ``circuits/`` and ``benches/`` of commit 39bbda7, which the
later commits of this branch do not change, and were read from the run folders by
``python3 tools/crossings.py --table``. The three interpolator runs at the cold crossings were
started with the same ``signoff sim`` command before the tool was committed, and the rest were
issued by ``tools/crossings.py --jobs 1 --bench BENCH --crossing CROSSING`` in three queues, so
that at most three benches ran at a time. Each limit is that of the specification's row in
``signoff/geoflash.limits.toml`` or in the project's rows of ``signoff/*.toml``, and every verdict
is the one that ``signoff sim`` printed.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ss_hot_high_vdd
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_hot_fast_rc
     - ss_cold_fast_rc
     - ff_hot_slow_rc
     - ff_cold_slow_rc
   * - return_loss (input)
     - at least 12 dB
     - 14.56
     - 14.56
     - 15.99
     - 16.00
     - 16.01
     - 14.52
     - 14.52
   * - ctle_dc_gain (ctle_ac)
     - at most -6.6 dB
     - -9.58
     - -8.46
     - -9.49
     - -10.25
     - -9.06
     - -8.89
     - -7.84
   * - ctle_peaking (ctle_ac)
     - 8 to 12 dB
     - 9.84
     - 10.98
     - 9.07
     - 8.44
     - 9.48
     - 10.41
     - 11.41
   * - ctle_pole (ctle_ac)
     - at least 6 GHz
     - 6.39
     - 6.51
     - 10.19
     - 10.48
     - 10.55
     - 6.27
     - 6.33
   * - ctle_longrun (ctle_step)
     - at most 150 mV
     - 82.51
     - 112.9
     - 75.13
     - 71.06
     - 91.85
     - 83.78
     - 121.0
   * - ctle_longrun_peak (ctle_step)
     - at most 150 mV
     - 91.17
     - 126.1
     - 75.15
     - 71.09
     - 91.93
     - 91.99
     - 133.7
   * - ctle_tail_headroom (ctle_dc)
     - at least 80 mV
     - 229.1
     - 184.4
     - 194.4
     - 165.6
     - 123.7
     - 259.3
     - 205.8
   * - ctle_pair_saturation (ctle_dc)
     - at least 100 mV
     - 164.5
     - 210.6
     - 145.4
     - 187.3
     - 227.8
     - 125.7
     - 181.7
   * - th_settling (track_hold)
     - at most 2 mV
     - 0.703
     - 0.414
     - 0.094
     - 0.279
     - 0.138
     - 0.315
     - 0.207
   * - th_pedestal (track_hold)
     - at most 2 mV
     - 0.752
     - 0.734
     - 1.46
     - 0.908
     - 0.866
     - 1.21
     - 1.20
   * - th_break_before_make (track_hold)
     - at least 1 ps
     - 8.17
     - 7.07
     - 7.97
     - 9.97
     - 8.63
     - 6.57
     - 6.01
   * - th_break_before_make_duty45 (track_hold)
     - at least 1 ps
     - 15.29
     - 14.83
     - 15.84
     - 16.57
     - 16.05
     - 14.91
     - 14.73
   * - th_break_before_make_duty55 (track_hold)
     - at least 1 ps
     - 7.53
     - 6.32
     - 7.27
     - 9.40
     - 7.98
     - 5.81
     - 5.09
   * - th_settling_duty45 (track_hold)
     - at most 2 mV
     - 1.04
     - 0.653
     - 0.160
     - 0.422
     - 0.230
     - 0.513
     - 0.358
   * - th_settling_duty55 (track_hold)
     - at most 2 mV
     - 0.672
     - 0.391
     - 0.082
     - 0.267
     - 0.132
     - 0.289
     - 0.191
   * - th_cal_residual (th_cal)
     - at most 1 mV
     - 0.019
     - 1.7e-03
     - 0.038
     - 0.023
     - 2.4e-03
     - 0.032
     - 1.2e-03
   * - ladder_current (ref_ladder)
     - at most 0.2 mA
     - 0.110
     - 0.110
     - 0.134
     - 0.134
     - 0.134
     - 0.110
     - 0.110
   * - ladder_level (ref_ladder)
     - at most 5 mV
     - 3.51
     - 3.51
     - 3.49
     - 3.49
     - 3.49
     - 3.51
     - 3.51
   * - ladder_common_mode (ref_ladder)
     - 0.09 to 0.15 V
     - 0.126
     - 0.126
     - 0.114
     - 0.114
     - 0.114
     - 0.126
     - 0.126
   * - ladder_kickback (ref_ladder)
     - at most 60 ps
     - 41.00
     - 40.00
     - 31.50
     - 35.50
     - 34.00
     - 38.00
     - 37.50
   * - ladder_tap_kickback (ref_ladder)
     - at most 60 ps
     - 46.00
     - 45.00
     - 35.50
     - 39.50
     - 38.00
     - 43.00
     - 42.50
   * - ladder_cal_tap (ref_ladder)
     - at most 0.5 mV
     - 0.019
     - 1.5e-05
     - 0.038
     - 0.024
     - 1.6e-05
     - 0.031
     - 2.4e-05
   * - ladder_cal_settling (ref_ladder)
     - at most 1000 ps
     - 80.00
     - 73.50
     - 65.50
     - 67.00
     - 62.50
     - 77.50
     - 72.50
   * - sub_adc_cal_error (sub_adc_cal)
     - at most 1 mV
     - 0.436
     - 0.315
     - 0.028
     - 0.183
     - 0.178
     - 0.278
     - 0.144
   * - comparator_offset (comparator)
     - at most 8 mV
     - 3.50
     - 3.50
     - 2.50
     - 2.50
     - 2.50
     - 3.50
     - 3.50
   * - comparator_trim_range (comparator)
     - at least 45 mV
     - 93.00
     - 87.00
     - 87.00
     - 87.00
     - 87.00
     - 93.00
     - 93.00
   * - comparator_offset_raw (comparator)
     - reported
     - 35.00
     - 35.00
     - 35.00
     - 35.00
     - 35.00
     - 35.00
     - 35.00
   * - interpolator_step (interpolator)
     - at most 4 ps
     - 2.55
     - 2.47
     - 2.15
     - 2.48
     - 2.35
     - 2.39
     - 2.34
   * - interpolator_monotonic (interpolator)
     - at least 0.1 ps
     - 0.265
     - 0.655
     - 1.35
     - 0.648
     - 1.26
     - 1.00
     - 1.44
   * - interpolator_span (interpolator)
     - 246 to 250 ps
     - 248.6
     - 248.7
     - 248.3
     - 249.5
     - 249.3
     - 248.2
     - 248.5
   * - duty_a (interpolator)
     - 45 to 55 %
     - 50.76
     - 49.43
     - 50.26
     - 48.22
     - 47.13
     - 51.02
     - 50.33
   * - duty_b (interpolator)
     - 45 to 55 %
     - 50.78
     - 49.43
     - 50.27
     - 48.18
     - 47.10
     - 51.04
     - 50.35

Every run completed, and ``signoff sim`` printed every row as met at every crossing (224 row lines). The comparator figures are
quantised by the bench's bisection (0.5 mV trimmed, 1 mV raw), so equal values at several crossings
are expected.

Interpolator with the stepped code schedule
-------------------------------------------

The interpolator bench was run again at the seven crossings after its decks came to change the code
a fixed time before a crossing of the interpolator output and to start the duty loop at its level
(commit 035e05e, ``python3 tools/crossings.py --bench interpolator``, schematic, 731 to 773 CPU s a
run). ``signoff sim`` printed every row as met. The smallest step at ss_hot_high_vdd, 0.105 ps
against the 0.1 ps of the row, is the least room of every crossing and corner: the new schedule reads
the step after a quadrant boundary once the duty loop has settled, where the old one read it 0.5 ns
after the change (0.27 ps). The other benches were not run again at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Largest step (ps)
     - Smallest step (ps)
     - Span (ps)
     - Duty ck_a (%)
     - Duty ck_b (%)
   * - ss_hot_high_vdd
     - 2.54
     - 0.105
     - 248.65
     - 50.85
     - 50.87
   * - ss_cold_high_vdd
     - 2.48
     - 0.378
     - 248.62
     - 49.35
     - 49.35
   * - ff_hot_low_vdd
     - 2.17
     - 0.969
     - 248.24
     - 49.67
     - 49.67
   * - ss_hot_fast_rc
     - 2.52
     - 0.571
     - 249.37
     - 48.24
     - 48.22
   * - ss_cold_fast_rc
     - 2.27
     - 1.263
     - 248.94
     - 47.13
     - 47.12
   * - ff_hot_slow_rc
     - 2.29
     - 0.839
     - 248.06
     - 51.07
     - 51.09
   * - ff_cold_slow_rc
     - 2.23
     - 1.065
     - 248.36
     - 50.36
     - 50.38

Rows with the least room
------------------------

No row failed, so no mend is proposed. The rows below come nearest to their limits. Each of
interpolator_monotonic, ctle_pole and ctle_tail_headroom comes nearer at a crossing than at any
locked corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Closest crossing
     - Figure
     - Limit
     - Note
   * - interpolator_monotonic
     - ss_hot_high_vdd
     - 0.27 ps
     - at least 0.1 ps
     - The smallest step is from code 31 to 32 and the next (0.44 ps) from 95 to 96, where quad0
       toggles, read off the run's waves with the bench's own functions. The locked corners give
       0.62 ps at least.
   * - ctle_pole
     - ff_hot_slow_rc
     - 6.27 GHz
     - at least 6 GHz
     - Every crossing with passives at 1.15 lies between 6.27 and 6.51 GHz and every one at 0.85
       above 10 GHz, so the pole follows the passives more than the devices. The locked corners
       lie between 6.42 and 10.21 GHz.
   * - ctle_peaking
     - ss_hot_fast_rc
     - 8.44 dB
     - 8 to 12 dB
     - The most peaking is 11.41 dB at ff_cold_slow_rc, so both ends of the band are approached at
       the crossings with the passives opposite the transistors.
   * - ctle_pair_saturation
     - ff_hot_slow_rc
     - 126 mV
     - at least 100 mV
     - The 100 mV bound is a floor of saturation, not a margin (CTLE headroom, Headroom conditions).
   * - ctle_tail_headroom
     - ss_cold_fast_rc
     - 124 mV
     - at least 80 mV
     - The tail keeps 136 mV at ss_cold, so passives at 0.85 take 12 mV of it.
   * - ctle_dc_gain
     - ff_cold_slow_rc
     - -7.84 dB
     - at most -6.6 dB
     - The highest gain of the crossings, with the most long-run output (below).
   * - duty_a, duty_b
     - ss_cold_fast_rc
     - 47.1 %
     - 45 to 55 %
     - 2.3 points below the 49.4 % of ss_cold, and 48.2 % at ss_hot_fast_rc, so passives at 0.85
       with slow devices pull the loop's settled duty down.

The ctle_step bench drives the pad from a bench transmitter with a fixed 50 ohm a side, so the
long-run level at the pad follows the termination's spread (274 mV at 0.85, 319 mV at 1.15). The
ctle_longrun rows are therefore hardest at the crossings with passives at 1.15, where ff_cold_slow_rc
gives 121 mV settled and 134 mV peak against 150 mV.

As at the locked corners, some decks reached their operating point only through ngspice's
transient fallback after gmin and source stepping failed, so a node in them may be unsettled at time
zero. This was the case for input and ctle_ac at ss_cold_high_vdd and ff_cold_slow_rc, for ctle_dc
and ctle_step at the three cold crossings, and for th_cal at ss_cold_high_vdd. Those decks now
carry a 10 Gohm shunt on every node, with which they converge at the five locked corners
(:doc:`failures`). The five decks (input, ctle_ac, ctle_dc, ctle_step, th_cal) were run again with
it at the seven crossings (``tools/crossings.py --bench ctle_dc th_cal ctle_step ctle_ac input``,
35 runs, every row met): 33 runs reach every operating point by gmin stepping, while ctle_dc falls
back to the transient operating point at 4 of its 43 points at ss_cold_high_vdd and at 1 of 43 at
ss_cold_fast_rc. ctle_dc's least tail headroom at ss_cold_high_vdd is 184.4 mV (at least 80).

Run cost
--------

The 70 runs took 19 279 CPU seconds (321 CPU minutes) in all, counted for ``signoff sim`` and its
children.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s, seven crossings
     - Largest run, CPU s
   * - interpolator
     - 7865
     - 1410
   * - comparator
     - 6087
     - 1203
   * - ctle_dc
     - 2082
     - 701
   * - sub_adc_cal
     - 1956
     - 288
   * - th_cal
     - 551
     - 82
   * - track_hold
     - 264
     - 41
   * - ref_ladder
     - 245
     - 37
   * - ctle_step
     - 153
     - 28
   * - ctle_ac
     - 56
     - 16
   * - input
     - 22
     - 5
