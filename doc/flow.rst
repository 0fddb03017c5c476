Logic implementation
====================

rx_core is placed and routed by the stock OpenROAD flow scripts for the asap7 platform
(``make flow``, which runs ``flow/run.sh`` into ``build/flow``). Synthesis reads the SystemVerilog
through the flow's slang front end and maps to the slow library of the LVT cells
(``ASAP7_USE_VT = LVT``), the threshold flavour of the analog blocks. The flow repairs against two
corners at once: slow (the SS libraries at 0.63 V and 100 C) and fast (FF, 0.77 V, 25 C). The routed
design is then timed again in one session for each corner, with only that corner's libraries
loaded and the extracted parasitics, and its power is reported from a third session at the
typical (TT) libraries. The bench ``flow`` runs ``make flow`` and prints the figures below from
those reports and from the detailed router's log. The bench is described in ``signoff/flow.toml``,
which ``signoff/geoflash.toml`` includes, so CI runs the flow and judges its rows. The sign-off
starts its runs in the order of the specification's rows, where the flow's come after the lane's,
so ``.ci/run`` starts ``make flow`` before the tests, and the bench then waits on the flow's lock
(``build/flow/.lock``) and finds the stock flow's steps done. ``flow/run.sh`` also keeps the
activity and the corner reports when nothing that they are made from is newer, so the bench's call
after CI's own run of the flow takes seconds (7 s by hand on a finished build, and 62 s when only
``flow/corner.tcl`` had changed).

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Cells after synthesis
     - 33 580, of which 3 089 flip-flops (4 210 um2)
   * - Standard cells after routing, fill and taps aside
     - 36 920 (4 554 um2)
   * - Die
     - 102.3 um square, 2 um core margin
   * - Core utilisation
     - 40 % set, 44 % after routing
   * - Placement density
     - 0.50, with one site of padding on each side in detailed placement

Constraints
-----------

The SDC (``flow/rx_core.sdc``) is in ps and fF. Clocks are propagated once the tree is built, with
a derate of 0.95 early and 1.05 late.

.. list-table::
   :header-rows: 1

   * - Ports or clock
     - Constraint
     - Source
   * - clk_adc
     - 250 ps, high for 112.5 ps (45 %), 22 ps of setup uncertainty
     - sampling rate; the clock driver's duty limit; the spread between routed runs
   * - clk_word
     - clk_adc divided by 8, on the buffer that the flow places after the divider
     - :doc:`registers`
   * - therm_a
     - input delay against the rising clk_adc edge, 67.7 ps late and 25.2 ps early
     - :doc:`datasheet`, Capture of the comparator outputs
   * - therm_b
     - input delay against the falling clk_adc edge, 64.7 ps late and 23.4 ps early
     - :doc:`datasheet`, Capture of the comparator outputs
   * - therm_a, therm_b
     - 22.6 ps input transition
     - slowest comparator output edge
   * - idle, reg_addr, reg_wdata, reg_we
     - input delay on clk_word, 800 ps late and 0 early, from the mean clock arrival at the registers
     - 40 % of the word on each side of a host path
   * - data, data_valid, reg_rdata, link_up, trim_fail, timeout
     - output delay on clk_word, 800 ps and 0, from the mean clock arrival
     - as above
   * - trim_a, trim_b, cal_en, cal_sel, clk_en_a, clk_en_b
     - output delay of 0 on clk_word from the mean clock arrival, so each has the whole word
     - levels; the sequencer votes six words after it applies a trial (:doc:`registers`)
   * - pi_sign, pi_signb, pi_sel, pi_selb
     - output delay of 0 on clk_adc from the mean clock arrival, so each settles within the
       period after its loading edge
     - clk_adc registers loaded on one edge a word; a code step moves one cell
   * - rst_n
     - not timed
     - released through two flip-flops in each domain
   * - every output
     - 4 fF load
     - short route to the neighbouring block

The therm_a and therm_b delays are those of the capture bench in the CI run of c387139 (67.8 and
25.2 ps for therm_a, 64.8 and 23.3 ps for therm_b). The repair steps work to a 200 ps transition,
below the cells' 320 ps limit, because the routed word reset net came out slower than the
placement's estimate of it. The buffering of high-fanout nets aims a further 20 % below every slew
and capacitance limit (``SLEW_MARGIN`` and ``CAP_MARGIN``), since the detailed route's parasitics
add to the global route's estimate that the repair works on.

The timing exceptions are those of :doc:`registers`: the 1 ns crossing from the hold registers
to clk_word, a whole word from clk_word into the run enable and the interpolator registers, and
eight clk_adc periods for the release of the clk_adc registers from ``adc_release[1]``.

Both edges of clk_adc
~~~~~~~~~~~~~~~~~~~~~

No register path between the two edges of clk_adc is timed over half a period but one named
pair, ``u_capture.hold_early_a`` (rising edge) into ``u_capture.hold_phase_a`` (falling edge).
Sub-ADC A is taken on the falling edge and its demux and hold registers stay there, and every load
of those registers fans out from ``hold_phase_a`` over whole periods. The pair has neither reset
nor logic, and ``hold_early_a`` has no other load. The clock is defined high for 45 % of its
period, the clock driver's duty limit, so the pair is timed against 112.5 ps and not the 125 ps
that a 50 % clock would give. The 22 ps of setup uncertainty on clk_adc is two and a half times
the 8.8 ps spread of four routed runs of the release's RTL, so the repair works to that room and
the setup rows judge with it.

Each timing session ends by listing the clk_adc paths whose capture edge lies within a period of
their launch on the other edge (``flow/half_period.tcl``). It finds them with
``find_timing_paths`` from each edge of clk_adc to the other and keeps those whose required time,
less the setup margin and the capture latency, lies within a period of the launch edge, which
leaves out the eight-period release of the resets. Register pairs are listed with their worst
setup slack, and the comparator inputs, which are timed against the capture bench's windows, are
counted apart. Bench ``flow`` prints the larger count of register pairs of the two corners (row
``half_period_paths``, exactly 1) and fails unless the named pair is the one that each corner
lists. ``tests/test_flow.py`` runs the script on a small netlist of seven flip-flops with known
pairs at 45, 50 and 55 % duty, and with and without a multicycle exception.

Results
-------

In CI
~~~~~

In the CI run of ca08be9 (``.ci/run`` in a fresh clone with an empty HOME, 8 cores), bench
``flow`` printed the figures below for the RTL of 168255c, from the extracted routed layout (the
parasitics of ``6_final.spef``), with every row met. Each setup slack includes the 22 ps of
uncertainty on clk_adc.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
     - Bounding path
   * - Routing violations
     - 0
     - 0
     - 0
     - 
   * - Worst setup slack, ns
     - >= 0
     - 0.0147
     - 0.0446
     - the named pair, u_capture.hold_early_a into u_capture.hold_phase_a, at both corners
   * - Worst hold slack, ns
     - >= 0
     - 0.0324
     - 0.0136
     - therm_b[0] into raw_b (slow), reg_wdata[3] into u_regs.check_enable (fast)
   * - Pins over the slew limit (project)
     - 0
     - 0
     - 0
     - 
   * - Pins over the capacitance limit (project)
     - 0
     - 0
     - 0
     - 
   * - clk_adc register paths timed over half a period (project)
     - exactly 1
     - 1
     - 1
     - the named pair; 30 comparator inputs apart
   * - Capture latency against the lane's file, ps
     - <= 5 (project)
     - 1.16
     - 
     - over slow, fast and typical, against run 6
   * - DSP power at tt, mW
     - reported
     - 14.49
     - 
     - gate-level activity on 41 318 of 41 475 nets, the other 157 from the clock

The clk_word group is bound at the slow corner by u_cdr.pd_up into u_regs.pi_code (+107.9 ps).
The clock tree now holds 157 nets, against 29 before, since the falling-edge registers of sub-ADC
A take their clock through inverters of their own. The stock flow's steps took 86.4 CPU minutes by
their logs (detailed routing 63.5), and the flow's reports were done about 50 minutes into CI.

The CI run of 8935f00, whose sources differ from ca08be9 in documents and one SDC comment, routed
the same RTL again and met every row: setup +15.1 ps at the slow corner and +45.2 ps at the fast,
both on the named pair, hold +29.5 ps (therm_b[9] into raw_b) and +12.9 ps (reg_wdata[4] into
u_regs.check_clear), no routing violation, no pin over its slew or capacitance limit, the named
pair the one half-period path at both corners, and 14.57 mW. Its capture latency differed from the
lane's file by 4.82 ps, 0.18 ps inside the row's 5 ps (Capture latency, below). The stock steps
took 100.9 CPU minutes by their logs (detailed routing 80.7), and the reports were done 58 minutes
into CI.

The CI run of 65d352a, on the RTL of run 4 with a 50 % clock and no uncertainty, met setup at the
slow corner by 4.8 ps on the half-period path from early_a into raw_a, and a second CI run of the
same RTL on another host missed it by 2.4 ps (:doc:`failures`, Half-period path into the rising
edge).

The CI run of 2c34dbc, on the RTL of run 3, had missed setup at the slow corner by 1.8 ps from
u_capture.hold_load to u_capture.hold_a[70], and met every other row.

rx_core on the LVT cells
~~~~~~~~~~~~~~~~~~~~~~~~

The runs below are ``make flow`` by hand on the RTL of the commits named, from a clean
``build/flow``, with the stock repair of setup and hold after the tree and after global routing.
Their figures are read from the corner sessions' reports. None of these runs is part of CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Run 1 (9aead6a)
     - Run 2 (202839e)
     - Run 3 (385bc02)
     - Run 4 (6b5edbb)
   * - Cells after synthesis
     - reported
     - 31 506, of which 3 085 flip-flops
     - 33 265, of which 3 085 flip-flops
     - 33 580, of which 3 089 flip-flops
     - 33 294, of which 3 102 flip-flops
   * - Routing violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Worst setup slack, slow, ns
     - >= 0
     - -0.029
     - -0.010
     - -0.003
     - 0.0064
   * - Worst hold slack, slow, ns
     - >= 0
     - 0.032
     - 0.033
     - 0.031
     - 0.0308
   * - Worst setup slack, fast, ns
     - >= 0
     - 0.051
     - 0.062
     - 0.069
     - 0.0684
   * - Worst hold slack, fast, ns
     - >= 0
     - 0.016
     - 0.013
     - 0.014
     - 0.0147
   * - Pins over the slew limit, slow and fast
     - 0
     - 79 and 192
     - 2 and 44 (over 200 ps)
     - 0 and 0 (over 200 ps)
     - 0 and 0 (over 200 ps)
   * - Pins over the capacitance limit, slow and fast
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - Wall and CPU time (three threads)
     - reported
     - 38.9 and 95 minutes
     - 49.6 and 112 minutes
     - 39.5 and 93 minutes
     - 45.2 and 103 minutes

Run 1 carried the new capture, reset and interpolator registers and the FFE as a carry-save tree
with one Kogge-Stone adder. Its only failing group was clk_adc at the slow corner, from the run
enable to the demux's shift registers (-28.6 ps), which then gated about 270 registers within a
period. The clk_word group was bound by the CDR's step into its phase fraction
(u_cdr.pd_down to u_cdr.fraction, +89.7 ps slow), and the FFE no longer appears among the worst
paths. Every slew violation was on the clk_word reset net. Run 1's power step did not run, since
the activity script was started without the project's Python environment.

Run 2 shifts the raw words without reset or enable and buffers to 200 ps. It meets setup at the fast corner and hold at both, and
misses setup at the slow corner by 10.4 ps from the hold registers' load decode to the 240 hold
registers it enables (u_capture.hold_load to u_capture.hold), 193 endpoints after global routing
and a total of -0.41 ns at the end. The clk_word group is bound by the CDR's phase step into the
register file (u_cdr.pd_down to u_regs.pi_code, +87.1 ps slow), and the fast corner's clk_adc group
by the falling-edge capture into the raw register (+62.4 ps). The slew count is taken against the
200 ps target of the constraints, so run 2's pins are counted at a tighter limit than run 1's: the
worst is 216 ps, all on the clk_word reset net, and no pin exceeds the cells' 320 ps. Run 2 took
longer than run 1 because CI ran on the same machine. Its power at tt is given under Power.

Run 3 loads each sub-ADC's half of hold from its own decode: hold_load for hold_a, and for hold_b
the word load delayed three edges (``hold_load_b``), which synthesis cannot merge with hold_load.
The flow's buffering aims 20 % below the slew and capacitance limits. No pin exceeds either
limit at either corner, and hold and the fast corner's setup are met, but setup at the slow
corner still misses by 3.2 ps on the same path (u_capture.hold_load to u_capture.hold_a[48]), with
a total of -0.082 ns. That path's launch register sees the clock 15.8 ps after the hold register
does, and its 120 enables take four buffer stages after the register's 70 ps clock-to-output.
Run 4 takes the next step, a copy of the load register for each 15-bit word. The clk_word group is bound by the CDR's phase step into
the register file (u_cdr.pd_up to u_regs.pi_code, +98.9 ps slow), and the fast corner's clk_adc
group by the half-period path from the falling-edge register early_a into raw_a (+68.9 ps). Hold
is bound at the slow corner by therm_a into early_a (+30.7 ps) and at the fast corner by
u_dfe.levels into u_lms.word_levels (+13.8 ps). Run 3 ran beside two other jobs on four of the eight
cores.

Run 4 makes the hold instant one edge early in a single register (``hold_early``) and copies it
into one load register for each 15-bit word of each sub-ADC, 16 in all, each process carrying the
``keep`` attribute, so that no register enables more than 15 hold registers and each copy's input
comes straight from a register. A first try, with each copy decoding the divider's phase itself,
was stopped in the repair after the tree, which stayed at -16.1 ps on the copies' own inputs
(u_capture.hold_word_a[2]). Run 4 meets every row at both corners: setup at the slow corner by
6.4 ps, bound by the half-period path from the falling-edge register early_a into raw_a, and the
clk_word group by u_cdr.pd_up into u_regs.pi_code (+116.4 ps slow). Hold is bound at the slow
corner by therm_a into early_a (+30.8 ps) and at the fast corner by reg_wdata into u_regs.taps_b
(+14.7 ps). The routed design holds 36 519 standard cells with fill and taps aside (4 518 um2, 44 %
of the core), and draws 14.31 mW at tt with the activity of 40 992 of its 41 021 nets from the
gate-level run and the other 29 from the clock. Run 4 ran beside two lane decks and a helper's
model runs, on up to five of the eight cores.

Runs of one RTL
~~~~~~~~~~~~~~~

The RTL of 168255c, with sub-ADC A on the falling edge and the named pair, was routed four times,
each from a clean build with the SDC's 45 % duty and 22 ps of setup uncertainty on clk_adc: run 5
by hand with the stock repair margin of 0, run 6 by hand with the repair aiming 10 ps past the
constraints (``SETUP_SLACK_MARGIN``, passed on the command line and committed in ca08be9), and
the CI runs of ca08be9 and 8935f00 with the same settings as run 6. Each figure is the worst slack
of its path group in the corner session's report, in ps, from the extracted routed layout. Every run
routed with no violation and left no pin over its slew or capacitance limit, and each listed the
named pair as the one half-period path at both corners.

.. list-table::
   :header-rows: 1

   * - Group, corner
     - Run 5
     - Run 6
     - CI run of ca08be9
     - CI run of 8935f00
     - Spread, run 6 and both CI runs
   * - clk_adc setup, slow
     - +8.67 (hold_word_b into hold_b)
     - +15.22 (the named pair)
     - +14.71 (the named pair)
     - +15.09 (the named pair)
     - 0.51
   * - clk_word setup, slow
     - +99.54
     - +79.04
     - +107.86
     - +98.98
     - 28.82
   * - asynchronous, slow
     - +1247.15
     - +1200.39
     - +1139.22
     - +1119.28
     - 81.11
   * - clk_adc setup, fast
     - +44.33 (the named pair)
     - +45.17 (the named pair)
     - +44.63 (the named pair)
     - +45.17 (the named pair)
     - 0.54
   * - clk_word setup, fast
     - +761.20
     - +762.66
     - +786.24
     - +769.09
     - 23.58
   * - hold, slow
     - +33.53
     - +32.33
     - +32.38
     - +29.48
     - 2.90
   * - hold, fast
     - +16.36
     - +16.22
     - +13.61
     - +12.89
     - 3.33
   * - Named pair, slow and fast
     - +14.46 and +44.33
     - +15.22 and +45.17
     - +14.71 and +44.63
     - +15.09 and +45.17
     - 0.51 and 0.54

Each slack on clk_adc includes the 22 ps of uncertainty, so the room on the named pair without it
is about 37 ps at the slow corner. The clk_word group moved by up to 29 ps between runs of the
same settings, which its 79 ps or more absorbs. Run 5 shows why the repair's margin is set:
after global routing its repair left +1.1 ps, and the route moved the worst path to +8.7 ps.
Run 6 took 38.1 minutes and 89.1 CPU minutes for the stock steps, run 5 35.7 and 86.9, on three
threads beside other work. The first routing of this change, with reset on the pair and
``hold_early_a`` merged into ``hold_early`` by synthesis, was stopped after global routing at
-28.7 ps on the pair and -23.5 ps on the single word load's 68 interpolator enables
(:doc:`failures`, Half-period path into the rising edge).

Earlier runs on RVT cells
~~~~~~~~~~~~~~~~~~~~~~~~~


The figures were printed by ``signoff sim signoff/geoflash.toml flow --corner tt`` on the build
of ``make flow`` from commit c305b10, whose ORFS stages ran from a clean ``build/flow``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
   * - Routing violations
     - 0
     - 0
     - 0
   * - Worst setup slack, ns
     - >= 0
     - -11.525
     - -4.485
   * - Worst hold slack, ns
     - >= 0
     - 0.044
     - 0.016
   * - Power at the typical corner, mW
     - reported
     - 43.26
     - 43.26

The paths below were taken from the same routed design, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Paths
     - Slow
     - Fast
   * - DFE decision chain (u_dfe.decisions), setup, ns
     - -11.52
     - -4.49
   * - Ones count of the capture (raw_a, raw_b to code_a, code_b), setup, ns
     - -0.73
     - -0.21
   * - Trims and interpolator controls, setup, ns
     - -0.92
     - -0.33
   * - Release of rst_n at the clk_adc registers, recovery, ns
     - -0.42
     - 0.18
   * - therm_a and therm_b, setup, worst of both, ps
     - 55.7
     - 68.7
   * - therm_a and therm_b, hold, worst of both, ps
     - 44.8
     - 82.8
   * - Word crossing from clk_adc to clk_word, setup and hold, ns
     - 1.24 and 0.56
     - 1.12 and 0.77
   * - Host outputs, setup, ns
     - 0.64
     - 0.94

The DFE forms both outcomes of each sample and lets the decisions ripple through 16
multiplexers, but synthesis merged the two sums of each sample into one adder whose operand the
previous decision selects (Yosys ``opt_share``), which put 16 adders in the chain. The ones count
of 15 comparator outputs was a chain of 15 adders, which does not fit in one clk_adc period at the
slow corner. The figures above are from that RTL (c305b10).

In the RTL that followed, the DFE chain selects between the two sign bits of each sample, so no
sum sits in it, and the ones count is a tree of full adders five deep. Yosys ``equiv_make``,
``equiv_simple -seq 2`` and ``equiv_induct`` prove both modules equal to the old ones, register for
register. The flow's floorplan report (synthesis and floorplan only, no placement, ideal clocks)
on the new RTL no longer shows the DFE: its worst setup slack at the slow corner went from
-10.19 ns to -3.21 ns, an rst_n path into pi_selb, and the next paths are the CDR's phase step
into pi_code at -0.64 ns and the ones count at -0.38 ns (-0.59 ns before). The ones count still
needs a pipeline stage or a faster structure, since a full adder at the slow corner takes about
0.1 ns.

``make flow`` on the new RTL (d8b2a44, 32 973 cells after synthesis, 94 CPU minutes on three cores)
routed with no violation, and timed the routed design at -0.95 ns of setup slack at the slow
corner, on the ones count (raw_b to code_b), with the sequencer's trim outputs at -0.56 ns, and at
-0.25 ns at the fast corner. Hold slack is +0.045 ns slow and +0.018 ns fast, and the DSP's power at
tt is 35.08 mW. The table above keeps the run of c305b10. clk_word reaches its registers about 0.63 ns after the
clk_adc edge at the port at the slow corner, which alone is more than the 250 ps that the trims and
interpolator controls are given. The reset tree that the flow buffers for rst_n is a chain of
about a dozen buffers, 1.1 ns long at the slow corner.

After the tree only hold is repaired, and there is no repair after global routing. A run that
repaired setup after the tree and after global routing took 155 CPU minutes, and the repair moved
the worst slack by 40 ps. Without the repair after global routing, 61 pins exceed the 320 ps slew
limit at the slow corner, by 37.5 ps at most, and none at the fast corner.

Power
-----

The power at tt takes the activity of every net from a gate-level simulation of the routed
netlist (``6_final.v``) on the model's stimulus (``flow/activity.py``). The model is built with
``GATE_LEVEL`` around the netlist and run in Icarus. The platform has behavioural cell models for
the RVT cells only, so a copy of them is made under ``build/flow/activity`` with every cell renamed
to its LVT name, and the platform's files are not touched. The ``GATE_LEVEL`` testbench leaves out
every check and report that reads rx_core's internals, and it refuses a preload, because the
netlist keeps none of those names. A word is then logged with its data only.

The same bring-up at tt (0 ppm, the model bench's seeds 11 and 12) is first run around the RTL
that the netlist was built from. The gate-level simulation has no delays, so a race through the
clock tree's buffers would show as a different word. Every word (time and data), every load of the
interpolator registers and every step of the clock's code must therefore be the same in both runs
from reset to the end of the window, and the script fails at the first difference. The window is
256 words (512 ns) and starts 16 words after the sequencer enters its run step in the RTL run, with
the CDR and the LMS running. In it the gate-level run writes a VCD one level into the flat netlist,
because OpenSTA takes a VCD variable as a pin name and so needs every cell pin as a variable. The
typical session reads it with ``read_vcd -scope rx_model/dut``.

The report counts the signal nets whose every pin took its activity from the VCD. The 28 nets of
the clk_adc tree keep the clock's own activity, which OpenSTA gives to every clock network pin over
an annotation, and which is the simulated 4 GHz as well. The supply nets VDD and VSS have no signal
pins and are not counted. The bench fails unless the simulated and the clock's nets make up every
signal net. A simulation without delays makes no glitches, since every net settles at once to its
new value, so the glitch power of the FFE's adder trees is not in the figure. A netlist with the
driver of data[3] swapped for an inverter fails the check at its first word. A run with the routed
delays was tried with an SDF that OpenSTA wrote at tt, but Icarus annotated only part of it (it
did not resolve the escaped instance names) and took about 1 900 CPU s a simulated microsecond with
the interconnect delays, so the check against the RTL stands in for the delays.

The figures below are from the routed netlist of the CI run of 65d352a, checked against its RTL.
The routed netlist of run 2 (RTL 202839e) gave 14.09 mW, with 40 569 of its 40 597 nets from the
gate-level run, that of run 3 14.39 mW, that of the CI run of 2c34dbc 14.37 mW and that of run 4
14.31 mW. The routed netlists of runs 5 and 6 and of the
CI runs of ca08be9 and 8935f00 (RTL of 168255c) gave 14.57, 14.74, 14.49 and 14.57 mW.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DSP power at tt
     - 14.26 mW
   * - Sequential, clock tree and combinational
     - 6.19, 4.24 and 3.82 mW
   * - Energy per bit at 8 Gb/s
     - 1.78 pJ
   * - Nets annotated from the gate-level run
     - 40 999 of 41 028, the other 29 from the clock
   * - Cell and port pins annotated from the VCD
     - 117 307, none left unannotated
   * - Checked against the RTL run
     - 2 642 words and 180 interpolator events, reset to 5.306 us
   * - Gate-level run, 5.31 us simulated
     - 149.4 CPU s on one thread
   * - RTL run
     - 21.8 CPU s

The earlier figures rested on OpenSTA's propagation. With the flow's default activity the routed
design gave 3.17 mW. With the model's register activity set on 2 201 to 2 481 registers and
propagated through the FFE arithmetic it gave 35.08 and 43.26 mW on the RVT cells and 91.46 mW in
run 2.

On the netlist of run 2 the whole activity step, with both Icarus builds, took 175 CPU s and wrote
133 MB of VCD, and the typical session with read_vcd 36 CPU s. Without a dump the gate-level run
reaches the window in 109 CPU s, so the bring-up is three
quarters of its cost, and the window with the dump of every pin takes the other 38 CPU s (a dump of
the nets alone would save about 25 of them). The activity step therefore takes about 3 CPU minutes
of ``make flow``, on one thread. The register preload would shorten the bring-up to a few hundred
nanoseconds, but it puts the sequencer in manual mode, which holds the CDR and the LMS, so the
window would not be the run step's.

Capture latency
---------------

The lane's co-simulation passes rx_core's clock and comparator outputs through the routed tree and
input wiring. Each corner session ends by timing, with the derates, the clock arrival at the 15
registers of each sub-ADC's capture (early_a on the falling clk_adc edge, raw_b on the rising
one) and, with zero input delays, the arrival of the therm pins at their D pins.
``tools/capture_latency.py`` writes the earliest and latest of each into
``benches/lane/capture_latency.txt``. The lane runs its ss corners with the slow figures, ff with
fast and tt with typical. It delays each capture edge by the latest clock arrival and each
sub-ADC's outputs by the earliest input arrival, because the late side of the capture, where the
comparators' next decision comes, has the least room. The committed file is from the extracted
routed layout of run 6 (168255c). The CI run of ca08be9 differed from it by 1.16 ps at most, and
the CI run of 8935f00 by 4.82 ps, on the latest clock arrival of sub-ADC A at the slow corner
(123.50 ps against 118.68), 0.18 ps inside the row's 5 ps. A routing that moves that arrival a
little further would fail the row with the file as committed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock, a (falling), ps
     - Clock, b (rising), ps
     - therm_a pin to D, ps
     - therm_b pin to D, ps
   * - slow
     - 98.44 to 118.68
     - 88.12 to 107.79
     - 20.32 to 27.01
     - 20.33 to 26.24
   * - fast
     - 60.00 to 74.10
     - 57.91 to 71.40
     - 12.51 to 16.29
     - 12.52 to 15.82
   * - typical
     - 72.95 to 89.19
     - 68.62 to 84.22
     - 15.80 to 20.53
     - 15.81 to 19.96

At the slow corner sub-ADC A's register therefore takes its input 112.5 + 118.68 - 20.32 = 210.9 ps
after the launching edge at the pin, with the falling edge where the SDC's 45 % duty puts it, inside the window of 67.8 to 275.2 ps that the capture bench
gives as the worst over all corners (:doc:`datasheet`, Capture of the comparator outputs). Bench
``flow`` prints the latencies of each run and the largest difference from the committed file (row
``capture_latency_current``, at most 5 ps). The routed design of run 3 differed from that of the
CI run of 2c34dbc, on the same RTL, by 1.18 ps at most (the latest therm_b input at the slow
corner). The RTL of run 4 moved the latencies by up to 4.4 ps (the latest B capture edge at the
slow corner) from those of the CI run of 2c34dbc.
The latencies are counted from the clock's own falling edge, at 112.5 ps since the 45 % duty, so
run 5's moved by at most 3.6 ps from run 4's.

Planted layout fault
--------------------

The sign-off plants one fault in the routed layout (``tests/faults/hold_buffers_removed.tcl``). It
takes the 70 hold buffers out of ``6_final.odb`` and wires the input of each to its loads, as if
the hold repair had been left out, and keeps the routes and the parasitics. No stock flow step
depends on the final database, so the flow bench then makes only its corner reports again. On a
copy of the CI build of 2c34dbc the fault took hold to -13.9 ps at the fast corner and -17.2 ps at
the slow one, with setup unchanged, and the bench took 69 s. The fault names row
``hold_slack_fast``.

A fault in the flow's own sources would route rx_core again inside the faults check, which takes
about 54 minutes in CI, because the SDC is a prerequisite of the stock flow's synthesis. The fault
therefore damages the built database in place, and is a script, not a patch. Two constraint
faults were timed on the same routed build. With the clocks left ideal, every slack stayed
positive (setup +11.3 ps and hold +45.2 ps slow, hold +23.8 ps fast), so that fault would not be
caught. With therm_b's input delay taken against the rising edge, hold fell to -78.4 ps at the
slow corner and -43.8 ps at the fast one.

Run cost
--------

On the RVT cells, ``make flow`` from a clean build took 44.0 minutes of wall time and 107 CPU minutes on three cores,
with a peak of 10.5 GB. Detailed routing took 30.3 minutes and 86 CPU minutes of it, and synthesis
1 minute.
