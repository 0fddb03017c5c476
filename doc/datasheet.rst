geoflash-receiver datasheet
===========================

geoflash-receiver receives 8 GBd NRZ from a lossy channel and delivers 16-bit words at 500 MHz. It is a
pre-layout design on ASAP7 predictive models with LVT FinFETs. The analog front end (rx_afe) holds the
termination, one CTLE stage, two 4-bit flash sub-ADCs of 4 GS/s with their track-and-holds, reference
ladders and 15 trimmed comparators each, the phase interpolator and the clock driver. The logic
(rx_core) captures both sub-ADCs, equalises each sub-ADC's samples with its own FFE bank, DFE tap and
DC term, adapts them by sign-sign LMS, steers the interpolator with a Mueller-Muller CDR on the raw
codes, trims the comparators at bring-up through the calibration path, checks PRBS7 and holds the
registers. The two track-and-hold switch gates are interlocked, so one switch opens before the other
closes at any duty cycle, and a slow duty loop holds the sampler clocks at 50 +- 5 %.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 0.665
     - 0.70
     - 0.735
     - V
   * - Junction temperature
     - -40
     - 25
     - 100
     - degC
   * - Resistor and capacitor spread
     - 0.85
     - 1.00
     - 1.15
     - x nominal
   * - Data rate
     -
     - 8
     -
     - GBd
   * - Bench clock, I and Q, behind 50 ohm per side
     -
     - 4
     -
     - GHz
   * - Channel loss at 4 GHz (the project's RLGC model)
     -
     - 14.0
     -
     - dB

The five corners are tt (0.70 V, 25 degC), ss_hot (0.665 V, 100 degC), ss_cold (0.665 V, -40 degC),
ff_hot (0.735 V, 100 degC) and ff_cold (0.735 V, -40 degC), with resistors and capacitors at 1.15
of nominal at the slow corners and 0.85 at the fast ones.

Ports of rx_afe
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - padp, padn
     - in
     - differential data from the package, AC coupled on the board
   * - ckip, ckin, ckqp, ckqn
     - in
     - 4 GHz quadrature clocks, 50 ohm terminated
   * - en
     - in
     - enables the bias and the CTLE
   * - cal
     - in
     - calibration mode of both sub-ADCs (sampling switches off, hold nodes on the tap pair that
       cal_sel selects, ladder live)
   * - cal_sel[14:0]
     - in
     - one-hot comparator under trim, shared by both sub-ADCs; must stay low outside cal
   * - en_a, en_b
     - in
     - sub-ADC clock enables; while low the T/H tracks and the comparators rest in reset
   * - pi_sign[1:0], pi_signb[1:0]
     - in
     - interpolator phase signs and their complements, high for -I on phase a (bit 0) and -Q on
       phase b (bit 1)
   * - pi_sel[31:0], pi_selb[31:0]
     - in
     - interpolator cell selects and their complements, bit j high for cell j on phase b
   * - trim_a[89:0], trim_b[89:0]
     - in
     - comparator trims, 6 bits a comparator, code 27 (the balance code) near zero correction, reset
       code 32
   * - therm_a[14:0], therm_b[14:0]
     - out
     - comparator decisions, bit i set when the input exceeds (i - 7) x 20 mV
   * - clk_adc
     - out
     - 4 GHz CMOS clock to the logic, in phase with ck_b
   * - avdd, vss
     - supply
     - 0.7 V and ground

The ports and registers of rx_core are given in :doc:`registers`.

Results
-------
Every row of the specification is listed below with the value that ``signoff`` measured at each
corner, with the doubled wire loads on the sampling network and the interpolator output. A blank
cell is a corner at which the row is not measured. A limit marked stretch is reported and gates no
release. The lane counts errors against the transmitted PRBS7 after one alignment, over the bits
given, which proves no low error rate. The values are those of the CI run of ca08be9, in which
every row was met. A release run of the sign-off on commit 65d352a (``signoff run --release``)
met every row of that commit and printed ``SIGNOFF PASS``. No release run was made on ca08be9.

.. include:: results.rst

Energy per bit at tt is given below for the front end and the DSP apart, each from its own
source in the CI run of ca08be9.

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt
     - Energy at 8 Gb/s
     - Source
   * - Front end and clock path (rx_afe supply, and the bench clocks' power into the
       interpolator's terminations)
     - 4.58 mW
     - 0.573 pJ/bit
     - schematic, lane bench
   * - DSP (routed rx_core)
     - 14.49 mW
     - 1.81 pJ/bit
     - extracted routed layout, gate-level activity (:doc:`flow`, Power)
   * - Receiver
     - 19.07 mW
     - 2.38 pJ/bit
     - sum of the two

The comparator trim ladders also draw about 76 uW at tt from rx_core's trim outputs (calculated
from the ladders), which is in neither line. The DSP's activity comes from a gate-level run of the
routed netlist on the model's stimulus for 40 999 of its 41 028 nets and from the clock for the
other 29 (the clk_adc tree). That run has no delays, so glitches are not in the figure.

Channel and eye
~~~~~~~~~~~~~~~

.. figure:: img/channel_loss.png
   :alt: insertion loss of the channel model against frequency

   Insertion loss of the project's channel model, 14.0 dB at 4 GHz. Made by
   ``tools/plot_channel.py`` from an ngspice AC run of ``benches/channel.sp`` on commit 465689e
   (the channel and the script are unchanged since).

.. figure:: img/lane_eye_tt.png
   :alt: differential eye at the ADC input in the transistor lane at tt

   Differential eye at the ADC input (the CTLE output) at tt, 128 traces of two UI, from the
   schematic. Made by ``tools/plot_eye.py`` (``make eye``)
   on the lane run at tt of the CI run of 65d352a, over the 16 words of that deck.

Comparator
~~~~~~~~~~

Each comparator is a PMOS StrongARM of 27 devices. Side a holds the inp and refn devices and side b
the inn and refp devices, 4 fins each, and each side carries one 8-fin replica of the input pair
for the trim. Buffers that only pull down fast isolate the regeneration nodes from the output
latch, in which each buffer sets one output high against a cross-coupled keeper that holds the
decision through reset. The clock is inverted inside.

The trim moves the gate of the side-a replica only. An R-2R ladder of 150 and 300 kohm, driven
straight by trim[5:0], sets it from 0.080 V at code 0 to 0.173 V at code 63, proportional to vdd,
and the side-b replica sits at 0.12 V from a divider with the same 20 kohm source resistance. A
higher code lowers the threshold. Side a's gate meets side b's at code 27, the balance code, where
the trim adds no offset. The window sits above side b's gate because a low gate moves the threshold
more a volt, and there both sides reach about as far. Each replica gate carries 10 fF. The largest
resistor is 300 kohm and a comparator holds 3.20 Mohm in all. The trim draws 3.6 uA from the trim
bits on average (5.7 uA at most) and 8.2 uA from vdd, 8.3 uW a comparator at tt, so the 30
comparators spend 0.25 mW on it, 31 fJ a bit at 8 Gb/s. These currents are calculated from the
resistors, not simulated.

The sequencer's first voted decision in a trial is taken 26 clk_adc periods (6.5 ns) after the
clk_word edge that applies the trial code, so the trims have a whole word to arrive and nine
periods to settle. The comparator bench keeps a trial of 19 evaluations with the sequencer's bit
order and votes, since its noiseless transient decides the same. The bench steps the trim bits of
every comparator by 16 codes, up or down from a spread of start codes, at an evaluation edge and
reads the replica gates at the ninth evaluation after it, against a copy that holds the final code.

The figures below were printed by the comparator bench (``signoff sim`` of bench ``comparator``)
in the CI run of commit 26713e3 on the schematic, on a machine of the CI host's kind, worst of the
30 lane comparators, with their trims found by the sequencer's own search. The ends of the range
are measured with a 6 mV resolution, and the reach on each side is read from comparators.txt of the
same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Offset before trim, at the balance code, mV
     - 35
     - 35
     - 37
     - 35
     - 35
   * - Offset after trim, mV
     - 2.5
     - 3.5
     - 3.5
     - 3.5
     - 4.5
   * - Reach towards code 0 (the shorter side), least, mV
     - 87
     - 81
     - 81
     - 87
     - 87
   * - Reach towards code 63, least, mV
     - 93
     - 87
     - 87
     - 93
     - 99
   * - Reach of a comparator without mismatch, shorter side, mV (bench ``comparator_reach``)
     - 91.25
     - 86.88
     - 89.37
     - 94.38
     - 97.50
   * - Mean step over the range, steepest, mV
     - 3.24
     - 3.14
     - 3.33
     - 3.33
     - 3.43
   * - Mean step over the steeper side, from the balance code, steepest, mV
     - 3.67
     - 3.44
     - 3.89
     - 3.67
     - 3.89
   * - Decision for 2 mV, ps
     - 38.3
     - 54.9
     - 50.7
     - 30.9
     - 28.2
   * - Threshold error at the first vote after a 16-code step, mV
     - 0.001
     - 0.016
     - 0.018
     - 0.000
     - 0.000
   * - Decision deck, CPU s a simulated ns
     - 10.20
     - 11.08
     - 13.35
     - 9.72
     - 13.69
   * - Bench, CPU s
     - 661
     - 652
     - 702
     - 651
     - 673

Steps are steepest at the low codes, where the replica draws the most current. Over the steeper
side they average at most 3.89 mV (ss_cold and ff_cold), within the 4 mV that leaves a trimmed
comparator within 2 mV. Run in turn with the deck of the 45-device comparator that this one replaces, the
decision deck took about 0.6 of its CPU time at tt.

The reach of a comparator without mismatch comes from bench ``comparator_reach``, run by
``signoff sim`` at each corner in turn on commit ba3794d, not in a CI run. One transient holds three
comparators at codes 0, 27 and 63, whose thresholds one in-run search finds over +-160 mV about
zero, read to 0.625 mV. The thresholds lie 86.88 to 98.12 mV above the balance threshold at code 0
and 94.38 to 101.25 mV below it at code 63, and the balance threshold itself is -0.31 mV at every
corner. Row ``comparator_trim_reach_nominal`` holds the shorter side to at least 80 mV. Both sides
are signed, so a trim that moves the threshold the wrong way reads negative. A deck at tt that held
each input 1 mV either side of the threshold found for each code decided the expected way from its
third evaluation on.

Capture of the comparator outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparators of sub-ADC A evaluate on the rising edge of ckb_a, which is in phase with clk_adc,
and rx_core captures therm_a on the falling edge of clk_adc. Sub-ADC B evaluates on the falling
edge of clk_adc and is captured on the rising edge. Each output latch holds its decision through
reset, so an output moves only when its decision changes. It is valid from its latest change after
one launching edge until its earliest change after the next one.

Bench ``capture`` clocks both sub-ADCs from the bench quadrature clocks through phase_interp at
code 0 and clock_driver, with ``wire`` set to 2 and every trim at code 32. Each comparator output
and clk_adc carry their wire and a 2-fin inverter in place of the logic input. The input comes
from a 300 ohm source at the equaliser output with its wire, and changes 20 ps after sub-ADC B's
aperture, so both sub-ADCs take the same value a period. Kickback moves each threshold by several
mV from its tap pair (:doc:`failures`), so the bench finds every comparator's threshold in the
same run first, to 0.5 mV, by a successive approximation of six steps from 16 mV. A state machine
in the bench (d_cosim) sets the input each period, going round sub-ADC A's 15 comparators in turn,
and moves each comparator's next trial by its own decision, read from its output before the next
input change. The same run then takes every comparator up and down at 2 mV about its own threshold
and all of them up and down at full scale (+-150 mV). The bench checks that the source held every
level it was set to and that each trial's decision as the state machine read it is the one that
the capturing edge takes. Output edges are timed at vdd/2 at the logic pins against the
edges of clk_adc at the logic's clk_adc pin, and a held output that leaves the 10 to 90 % band
counts as changing. The bench fails if a capture at the ideal edge reads another decision than
its input sets, or if any comparator lacks a rising or a falling edge of either size.

The launching edge is the rising edge of clk_adc for sub-ADC A and the falling edge for B. Setup
and hold room are taken at the ideal capture edge at the logic's clk_adc pin, so they carry the
clk_adc duty cycle below and none of the logic's clock tree. The hold room is the earliest change
after the capturing edge, and the latest change after it is the period less the setup room. Every
figure is the worst over the 15 comparators of the sub-ADC and all of their decisions.

The figures below were printed by bench ``capture`` on the schematic in the CI run of commit
c387139, on a machine of the CI host's kind, with its decks at a 1 ps step. The CPU time counts
every deck of the bench. They lie within 0.2 ps and 0.1 mV of the CI run of c13d7bc, whose bench
found the thresholds over six search decks before a separate capture deck.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Earliest change after the launching edge, A (ps)
     - 33.8
     - 46.7
     - 41.2
     - 28.7
     - 25.2
   * - Latest change after the launching edge, A (ps)
     - 48.6
     - 67.8
     - 61.3
     - 41.1
     - 35.7
   * - Earliest change after the launching edge, B (ps)
     - 31.4
     - 43.6
     - 38.7
     - 25.8
     - 23.3
   * - Latest change after the launching edge, B (ps)
     - 46.1
     - 64.8
     - 58.8
     - 38.3
     - 33.9
   * - Latest change after the capturing edge, A (ps)
     - 171.0
     - 189.7
     - 183.7
     - 163.1
     - 158.8
   * - Latest change after the capturing edge, B (ps)
     - 173.7
     - 193.0
     - 186.4
     - 166.3
     - 160.8
   * - Setup room at the falling edge, A (ps)
     - 79.0
     - 60.4
     - 66.3
     - 86.9
     - 91.2
   * - Hold room at the falling edge, A (ps)
     - 156.2
     - 168.5
     - 163.7
     - 150.6
     - 148.2
   * - Setup room at the rising edge, B (ps)
     - 76.3
     - 57.0
     - 63.6
     - 83.7
     - 89.2
   * - Hold room at the rising edge, B (ps)
     - 159.0
     - 171.8
     - 166.3
     - 153.8
     - 150.3
   * - Valid window, A (ps)
     - 235.3
     - 228.9
     - 229.9
     - 237.6
     - 239.4
   * - Valid window, B (ps)
     - 235.3
     - 228.8
     - 229.9
     - 237.5
     - 239.4
   * - Slowest 10 to 90 % output edge at the pin (ps)
     - 14.8
     - 22.6
     - 19.0
     - 12.2
     - 9.9
   * - clk_adc high time (%)
     - 51.0
     - 51.3
     - 51.0
     - 51.2
     - 50.8
   * - Largest threshold shift from the tap pair (mV)
     - 12.6
     - 4.6
     - 10.6
     - 13.6
     - 22.6
   * - CPU time of the bench (s)
     - 951
     - 909
     - 956
     - 928
     - 951

Setup room is least at ss_hot (57.0 ps for B) and hold room at ff_cold (148.2 ps for A). The
flow's SDC takes the input delays against the launching edge at the clk_adc port, at the worst
corner: ``set_input_delay -clock clk_adc`` with ``-max`` the latest and ``-min`` the earliest change
after the launching edge for therm_a, and the same with ``-clock_fall`` for therm_b, with the
slowest output edge as the input transition. Over the five corners that gives -max 67.8 ps and
-min 25.2 ps for therm_a, -max 64.8 ps and -min 23.3 ps for therm_b, and a transition of 22.6 ps.
The flow's constraints still hold the figures of an earlier run, 67.7 and 25.2 ps for therm_a and
64.7 and 23.4 ps for therm_b. clk_adc is high for 50.8 to 51.3 % of the period, so a clock defined at 50 % duty puts the falling
edge 2 to 3.5 ps earlier than measured here, which costs sub-ADC A that much setup room and gives it
to B.

The bench holds no mismatch, so its thresholds come from the search rather than from trims, and the
logic input is an inverter of the comparator bench rather than the flow's input cell. The clock
latency inside rx_core is not included here. The lane adds it, with the delay from the therm pins
to the capture registers, from the routed layout (:doc:`flow`, Capture latency). The routed logic of the CI run of 65d352a (extracted
layout), timed with its own clock tree against these input delays at its slow corner, has at least
113.0 ps of setup room at these inputs (therm_b into raw_b) and 33.0 ps of hold room (therm_a into
early_a). In the CI run of ca08be9, with the clock high for 45 % of its period, the least hold
room at these inputs is 32.9 ps at the slow corner (therm_b into raw_b); the setup room at the
inputs was not read from that run (:doc:`flow`).

Training on the model
~~~~~~~~~~~~~~~~~~~~~

The logic trains itself on the real-number model at every corner, with block parameters measured on
the schematic at that corner (:doc:`model`). Its bring-up and wake times, the errors after lock at
+-100 ppm, the worst-bit margins with noise, the estimate at 1e-12 and the budget's margin at each
corner are the rows marked model in the Results table above.

The runs add 0.85 to 1.12 mV rms of measured hold-node noise and 0.3 ps rms of assumed sampling
jitter. The estimate at 1e-12 is the noise-free worst-bit margin less 7.03 sigma of both.

Bring-up trace
^^^^^^^^^^^^^^

.. figure:: img/training_trace_tt.png
   :alt: sequencer steps, interpolator code, CDR integrator, weights, data levels and comparator trims against time

   Bring-up from reset at 0 ppm, from the model. Made by ``tools/plot_training.py`` (``make
   training-trace``) on the parameters in ``tests/cases/model_tt.params``, which ``make
   model-params`` measured at tt on the schematic and which were committed in 26713e3 (the file
   does not name the commit it was measured on), with the model bench's noise and jitter seeds
   and the rx_core and model sources of commit 380e2ba.

For this figure the model's trace logs every word. A line holds the sequencer step, pi_code, the
CDR integrator (in 1/4096 code a word), the weights, DC term and data level of both banks, and the
15 trim codes of each sub-ADC as rx_core drives them on ``trim_a`` and ``trim_b``. The pins carry
the trial code while a comparator is searched, whereas the register file holds only the stored
code, so the trace shows every trial. The upper panels end 2 us into the run step. The trims are drawn on their own
time scale over the trim step (shaded), and the codes at the end of the run are drawn against the
comparator index beside the weights. The step entries come from the run's events.

The trim step searches comparators 0 to 14 in turn, with both sub-ADCs searched together. Each
search starts at code 32 and halves its step over six trials of six words, so a comparator takes
37 words (74 ns) and the whole step 556 words (1.11 us). The codes hold from the entry into CDR acquire to the end
of the run, and the trace ends with the same codes as the trim registers.

.. list-table:: Bring-up events at tt, 0 ppm
   :header-rows: 1
   :widths: 60 20

   * - Event
     - Time (us)
   * - Trim step entered
     - 0.038
   * - Trims final, CDR acquire entered
     - 1.150
   * - pi_code first at 28
     - 1.35
   * - CDR settled, LMS adapt entered
     - 2.69
   * - PRBS lock entered
     - 4.74
   * - Checker locked, run step entered
     - 4.76

.. list-table:: Trim codes at the end of the bring-up
   :header-rows: 1
   :stub-columns: 1

   * - Comparator
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
   * - Sub-ADC A
     - 27
     - 24
     - 23
     - 20
     - 25
     - 23
     - 24
     - 32
     - 19
     - 25
     - 20
     - 39
     - 19
     - 19
     - 26
   * - Sub-ADC B
     - 30
     - 17
     - 36
     - 30
     - 35
     - 28
     - 24
     - 33
     - 24
     - 25
     - 35
     - 18
     - 34
     - 32
     - 28

At tt the LMS moves no weight more than one step from zero, and the DC term of bank A reaches 2.
The data levels rise from 96 to 114 (A) and 113 (B) by the entry into PRBS lock. After the plotted
span the run goes on to 17.96 us, with pi_code between 26 and 29, every weight within one step of
zero and the data levels between 112 and 115.

Margin scan
^^^^^^^^^^^

.. figure:: img/margin_scan_tt.png
   :alt: worst-bit margin and error ratio against the interpolator code offset

   Margin scan at tt, from the model. Made by ``tools/plot_margin.py`` (``make margin-scan``) on
   ``tests/cases/model_tt.params`` and the sources of commit 05ace0d.

The scan starts from the bring-up above. The trims, weights and DC terms that the logic found and
its pi_code of 28 are preloaded in manual mode, so the CDR and the LMS are frozen, and pi_code is
then written to every code from 48 below to 48 above 28. Each point checks 32 000 bits (2000 words)
after 8 words of settling. The bits are compared with PRBS7 at the alignment found at code 28,
carried to each point through the sampling shift of sub-ADC A's delay table, so a sample taken past
a crossing counts against the bit it took at the locked code. The scan runs once with 0.883 mV rms
of hold-node noise (measured, from the parameter file) and 0.3 ps rms of sampling jitter (assumed),
with the model bench's seeds, and once without either.

An error ratio read from this plot is an estimate from the model with that noise and jitter, and
comparator noise is not in it. No error was found in 32 000 bits from 36 codes below to 23 codes
above the locked code (-69.9 to +44.5 ps in sub-ADC A's delay table), so no ratio below about
3e-5 is resolved. The estimate at 1e-12 is the model bench's figure taken at each code, the
noise-free worst-bit margin less 7.03 sigma of the noise and of the jitter times the pulse
slope, through the FFE's noise gain (0.890 mV of sigma at the locked code). With the weights near
zero at tt the margin moves in steps of about 20 mV, the spacing of the sub-ADC levels. The error-free span is
centred 6.5 codes (about 13 ps) earlier than the locked code, since the CDR does not aim at the
middle of the eye (Known limitations).

Known limitations
-----------------

The lane runs the trims, weights, DC terms, data level and interpolator code that the logic found
on the model at its corner. The model's worst-bit margin on the lane's bits lies within 0 to
15.5 % of the transistors', and the widest eye of the transistor track-and-holds' held values lies
within 2.8 codes of the model's at every corner. The comparator bench finds its trims by the
sequencer's procedure at each comparator's own threshold, applied at the comparator's inputs, and
the calibration path's own error against tap pair k is measured apart (sub_adc_cal).

The Mueller-Muller detector on the 4-bit raw codes is zero over a band of about five codes, so the
CDR can hold the phase several codes from the widest eye (code 41 against the model's widest at 36
at ff_hot), and the steepest synthetic pulse that the logic bench tries makes the phase wander by up
to 5.5 codes after acquire (:doc:`failures`). The model's sampling jitter (0.3 ps rms) is assumed,
not measured, and comparator noise is not in its noise.

The deck benches input, ctle_ac, ctle_dc, ctle_step and th_cal carry a 10 Gohm shunt on every
node (70 pA at most), without which their operating point at -40 C came only from ngspice's
transient fallback (:doc:`failures`).

The interpolator's output swing was 79 to 204 mV peak-to-peak differential over the corners in the
first cut's interpolator bench, below the 0.3 V of the design budget. The clock driver resolves it
at every corner.

The routed logic meets setup at the slow corner of its cells by 14.7 ps with 22 ps of clock
uncertainty included (CI run of ca08be9), on the one register pair between the two edges of
clk_adc, which is timed with the clock high for 45 % of its period, so a slower library or a
larger derate would first fail there (:doc:`flow`). Its power is reported apart from the energy of
the front end and clock path.
