Logic implementation
====================

rx_core is placed and routed by the stock OpenROAD flow scripts for the asap7 platform
(``make flow``, which runs ``flow/run.sh`` into ``build/flow``). Synthesis reads the SystemVerilog
through the flow's slang front end and maps to the slow library. The flow repairs against two
corners at once: slow (the SS libraries at 0.63 V and 100 C) and fast (FF, 0.77 V, 25 C). The routed
design is then timed again in one session for each corner, with only that corner's libraries
loaded and the extracted parasitics, and its power is reported from a third session at the
typical (TT) libraries. The bench ``flow`` runs ``make flow`` and prints the figures below from
those reports and from the detailed router's log. The bench is described in ``signoff/flow.toml``,
which ``signoff/geoflash.toml`` does not include yet, because the flow's 107 CPU minutes are more
than the 40 that CI has for it, so CI does not run the flow and its rows stand in the pending list.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Cells after synthesis
     - 31 960, of which 2 733 flip-flops (3 868 um2)
   * - Standard cells after routing, fill and taps aside
     - 32 840 (4 206 um2)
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
     - 250 ps, 50 % duty
     - sampling rate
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
   * - rst_n, idle, reg_addr, reg_wdata, reg_we
     - input delay on clk_word, 800 ps late and 0 early, from the mean clock arrival at the registers
     - 40 % of the word on each side of a host path
   * - data, data_valid, reg_rdata, link_up, trim_fail, timeout
     - output delay on clk_word, 800 ps and 0, from the mean clock arrival
     - as above
   * - trim_a, trim_b, cal_en, cal_sel, pi_sign, pi_signb, pi_sel, pi_selb, clk_en_a, clk_en_b
     - output delay on clk_word of 1750 ps, so they reach their pins within 250 ps of the clk_adc
       edge at the port
     - the first voted decision of a trial comes ten clk_adc periods after its clk_word edge and a
       trim step settles in nine
   * - every output
     - 4 fF load
     - short route to the neighbouring block

The therm_a and therm_b delays are those of the capture bench in the CI run of 100ac59. With the
comparator trim re-centred, the CI run of c13d7bc printed 67.8 and 64.9 ps for the late delays and
the same early delays and transition; the flow has not been run again with them.

Two multicycle paths follow the timing exceptions of :doc:`registers`. From clk_adc to clk_word
the capture's word registers get 1 ns of setup and of hold, and from clk_word to clk_adc the static
levels (cal_sel, the idle hold and the release of rst_n) get the whole word.

Results
-------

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

The activity comes from the real-number model at tt (``flow/activity.py``). It brings the link up
from reset with the model bench's seeds, and a microsecond of the run step, half a microsecond
after bring-up ends, is written as a VCD of rx_core. Each register's output toggles and duty in that
window are set on the routed netlist's register outputs, and the input ports' on the inputs. 2 201 of
the 2 733 registers were found by name. The rest (register files and other arrays that the VCD does
not hold) and all combinational nets take the activity that OpenSTA propagates. Of the 43.26 mW,
37.12 mW is combinational, 3.52 mW sequential and 2.62 mW the clock tree. The flow's own final
report, with its default input activity, gives 3.17 mW, so the figure depends mostly on the
activity that is propagated through the FFE arithmetic.

Run cost
--------

``make flow`` from a clean build took 44.0 minutes of wall time and 107 CPU minutes on three cores,
with a peak of 10.5 GB. Detailed routing took 30.3 minutes and 86 CPU minutes of it, and synthesis
1 minute.
