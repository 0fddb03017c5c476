# geoflash-receiver

geoflash-receiver is the receive half of an 8 GBd NRZ port on ASAP7 LVT FinFETs at 0.7 V. A
ground-referenced analog front end (50 ohm termination, one source-degenerated CTLE) feeds two
4-bit flash sub-ADCs that sample on opposite edges of one interpolated 4 GHz clock. Everything after
the comparators is synthesisable SystemVerilog on a 500 MHz word clock divided from that clock. Each
sub-ADC has its own FFE weight bank, DFE tap and DC term (the split-phase equaliser), so gain, offset
and skew differences between the two sub-ADCs are taken out in the DSP. The logic also holds
sign-sign LMS, a Mueller-Muller CDR on the raw codes and a bring-up sequencer that trims every
comparator at its own threshold through the calibration path (see doc/registers.rst).

```
 bench TX - channel -+- rx_termination -- ctle --+-- track_hold A -- 15 x comparator A --+
 (PRBS7, 50 ohm)     |  (50 ohm/side, vcm)       +-- track_hold B -- 15 x comparator B --+ therm_a, therm_b
                     |                             ref_ladder A/B ---------+             |
 bench 4 GHz I/Q -- phase_interp -- clock_driver -- ck_a, ck_b (opposite edges) ---------+
                         ^ pi_sel, pi_selb [31:0], pi_sign, pi_signb [1:0]               v
                         +------------------------------- rx_core (SystemVerilog): capture, 1:8 demux, /8,
                           trims, cal_en, cal_sel, clk_en <-- split-phase FFE/DFE, SS-LMS, MM CDR,
                                                              sequencer, PRBS7 checker, registers
                                                              --> data[15:0] @ 500 MHz
```

## Results

All figures of the analog blocks and the lane come from the schematic (ASAP7 SPICE netlists, no
layout) or from the model with parameters measured on the schematic. ASAP7 has no analog layout
rules here, so in place of a layout the wire loads of the sampling network (CTLE output to both
track-and-holds, hold nodes to their comparators) and of the interpolator output are twice their
estimate in every bench and in the lane, and every other net keeps its estimated load
(circuits/wires.sp). The logic's figures come from its routed layout, timed with the parasitics
that the flow extracts from it (extracted layout, doc/flow.rst). The figures
were printed by the benches that `signoff` ran in the CI run of commit ca08be9 (`.ci/run` in a
fresh clone with an empty HOME on 8 cores, 929 tests passed, 61 of 61 spec items met, the six
planted faults caught, last line `SIGNOFF PASS`). Every row at every corner, with its limit and
source, is in doc/results.rst, which `make results-table` writes from that run's values. The lane figures are from the `lane` bench at each corner, the block figures from
the benches named in the first column. How every figure moves between the estimated and the
doubled loads is in doc/wire_study.rst.

| Figure (bench) | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 errors, pad to word (lane) | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared (lane) | >= 254 | 255 | 255 | 255 | 255 | 256 |
| Vertical margin after FFE and DFE, worst bit (lane), mV | >= 20 | 67.3 | 60.8 | 89.7 | 34.7 | 55.8 |
| Model against lane, worst-bit margin on the same bits (lane), % | <= 20 | 3.25 | 2.06 | 4.18 | 0.90 | 15.13 |
| Widest eye of the held values, transistors against model (lane), codes | <= 4 (project) | 1.16 | 2.82 | 0.04 | 1.85 | 0.25 |
| Energy, front end and clock path (lane), pJ/bit | <= 1.5 (stretch, tt) | 0.573 | - | - | - | - |
| Differential return loss to 4 GHz (input), dB | >= 12 | 16.22 | 14.57 | 14.57 | 15.99 | 16.00 |
| Comparator offset after trim, worst of 30 (comparator), mV | <= 8 | 2.5 | 3.5 | 3.5 | 3.5 | 4.5 |
| Comparator trim reach, shorter side, worst of 30 (comparator), mV | >= 45 | 87 | 81 | 81 | 87 | 87 |
| Comparator mean trim step over the steeper side from the balance code, worst of 30 (comparator), mV | <= 4 (project) | 3.67 | 3.44 | 3.89 | 3.67 | 3.89 |
| Comparator trim reach, shorter side, without mismatch (comparator_reach), mV | >= 80 (project) | 91.2 | 86.9 | 89.4 | 94.4 | 97.5 |
| Comparator offset before trim, worst of 30 (comparator), mV | reported | 35 | 35 | 37 | 35 | 35 |
| Comparator threshold left by a 16-code trim step at the first voted decision, worst of 30 (comparator), mV | <= 0.5 (project) | 0.001 | 0.016 | 0.018 | 0.000 | 0.000 |
| Largest interpolator step (interpolator), ps | <= 4 | 2.23 | 2.69 | 2.62 | 2.13 | 2.29 |
| Smallest interpolator step (interpolator), ps | >= 0.1 | 1.35 | 0.83 | 0.96 | 1.41 | 1.53 |
| Interpolator span, code 0 to 127 (interpolator), ps | 246 to 250 | 248.5 | 249.0 | 249.0 | 248.1 | 248.3 |
| Duty cycle of ck_a, worst code (interpolator), % | 45 to 55 (project) | 49.9 | 49.5 | 49.4 | 50.4 | 49.9 |
| Duty cycle of ck_b, worst code (interpolator), % | 45 to 55 (project) | 49.9 | 49.5 | 49.4 | 50.4 | 49.9 |
| T/H break-before-make at 45 % duty (track_hold), ps | >= 1 (project) | 15.3 | 16.5 | 16.0 | 14.8 | 14.6 |
| T/H break-before-make at 55 % duty (track_hold), ps | >= 1 (project) | 6.8 | 9.5 | 8.0 | 5.7 | 5.0 |
| T/H settling error at 45 % duty (track_hold), mV | <= 2 (project) | 0.33 | 1.51 | 0.94 | 0.12 | 0.07 |
| Hold nodes against tap pair k in cal, all k (ref_ladder), mV | <= 0.5 (project) | 0.001 | 0.024 | 0.000 | 0.031 | 0.000 |
| Sub-ADC in cal with PRBS7, worst of k = 0, 7, 14 (sub_adc_cal), mV | <= 1 (project) | 0.19 | 0.59 | 0.44 | 0.04 | 0.11 |
| Sub-ADC A outputs valid ahead of the capturing clk_adc edge at the logic pins, worst (capture), ps | >= 0 (project) | 79.0 | 60.6 | 66.4 | 87.3 | 91.0 |
| Sub-ADC B outputs valid ahead of the capturing clk_adc edge at the logic pins, worst (capture), ps | >= 0 (project) | 76.3 | 57.2 | 63.6 | 84.0 | 88.8 |
| Sub-ADC A outputs held after the capturing edge, worst (capture), ps | >= 0 (project) | 156.2 | 168.5 | 163.7 | 150.6 | 148.2 |
| Sub-ADC B outputs held after the capturing edge, worst (capture), ps | >= 0 (project) | 159.0 | 171.8 | 166.3 | 153.7 | 150.3 |
| CTLE pole with doubled wire load (ctle_ac), GHz | >= 6 | 8.07 | 6.42 | 6.53 | 10.10 | 10.22 |
| CTLE long-run output (ctle_step), mV | <= 150 | 95.6 | 84.0 | 111.2 | 73.5 | 101.5 |
| CTLE least tail Vsd, inputs swept by 150 mV (ctle_dc), mV | >= 80 | 187 | 183 | 136 | 241 | 194 |
| Bring-up, worst of 0 and +-100 ppm (model), us | <= 100 | 4.76 | 6.81 | 6.30 | 5.78 | 4.25 |
| Wake from idle, worst of six (model), us | <= 2 | 0.017 | 0.037 | 0.017 | 0.017 | 0.017 |
| Errors after lock at +-100 ppm (model) | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits checked after lock, each of +-100 ppm (model) | >= 100 000 | 105 616 | 105 616 | 105 616 | 105 616 | 105 616 |
| Vertical margin, worst bit, with noise (model), mV | reported (stretch) | 63.75 | 57.81 | 83.12 | 29.38 | 43.91 |
| Estimated margin at 1e-12 (model), mV | >= 10 (stretch) | 59.21 | 51.47 | 77.32 | 22.78 | 40.38 |
| Vertical margin from the budget, mV | reported (stretch) | 47.26 | 44.10 | 58.54 | 18.33 | 32.34 |
| Failed checks of the logic bench (logic, tt only) | 0 | 0 | - | - | - | - |
| Outputs unknown after reset (logic, tt only) | 0 | 0 | - | - | - | - |

The routed logic (bench `flow` in the CI run of ca08be9, extracted layout: rx_core through the stock
OpenROAD flow on the LVT cells, timed with its extracted parasitics at the slow and fast corners of
the cell libraries with a 5 % derate, power at tt):

| Figure (flow) | Limit | Slow | Fast |
|---|---|---|---|
| Routing violations | 0 | 0 | 0 |
| Worst setup slack, 22 ps of clk_adc uncertainty included, ns | >= 0 | 0.0147 | 0.0446 |
| Worst hold slack, ns | >= 0 | 0.0324 | 0.0136 |
| Pins over the slew limit (project) | 0 | 0 | 0 |
| Pins over the capacitance limit (project) | 0 | 0 | 0 |
| clk_adc register paths timed over half a period, worse corner (project) | exactly 1 | 1 | |
| Capture latency against the lane's file, largest difference over slow, fast and typical, ps | <= 5 (project) | 1.16 | |
| DSP power at tt, gate-level activity, mW | reported (stretch) | 14.49 | |

The model figures come from the real-number model with parameters that the `model` bench measured on
the schematic at the same corner. Its runs add the measured hold-node noise (0.85 to 1.12 mV rms) and
0.3 ps rms of sampling jitter, which is assumed, not measured; the estimate at 1e-12 takes 7.03 sigma
of both off the noise-free worst-bit margin, and a run of 105 616 bits proves no low error rate. The
logic bench also prints seven listed misses that it does not count: the phase hold on a steeper
synthetic pulse, and w1 and the DFE tap of both banks on the post-cursor pulse, which settle at
w1 = -dfe, 4 and 10 steps from the least-squares weights (doc/model.rst).

The lane counts errors against the transmitted PRBS7 after one alignment, over 16 words (255 or 256
bits, since the first word may start one sample before the first whose pulse span has been sent),
which proves no low error rate. The energy at tt is 2.97 mW from the supply and 1.61 mW into the
interpolator's input terminations from the bench clocks. It leaves out the 76 uW that the comparator
trim ladders draw from rx_core's trim outputs at tt (calculated from the ladders), which belongs to
the logic's outputs. The comparator figures are read to 0.5 mV
(trimmed) and 1 mV (raw) by successive approximations that run inside one transient. The trims
that the comparator bench measures come from the sequencer's own search, run on its 30 comparators
at their own thresholds in one transient with the votes of the logic, each trial ending at its
last vote; the calibration path's own error against tap pair k is the sub_adc_cal row.

rx_core goes through the stock OpenROAD flow for asap7 by `make flow` (doc/flow.rst), mapped to the
LVT cells, with the stock repair of setup and hold after the tree and after global routing, and
CI runs it. The clk_adc domain holds registers only, the ones count is formed in the 1 ns crossing
to clk_word, the FFE's sum is a carry-save tree with one parallel-prefix adder, and rst_n is
released through two flip-flops in each domain. Sub-ADC A is taken on the falling edge of clk_adc
and stays there through its own demux and hold, so no data path crosses between the two edges but
one named register pair (hold_early_a into hold_phase_a), from which every load of A's registers
fans out over whole periods. The SDC times clk_adc high for 45 % of its period, the clock driver's
duty limit, with 22 ps of setup uncertainty against the spread between routings of one RTL, and
the repair aims 10 ps past that. In the CI run of ca08be9 it routed with no violation and no pin
over its slew or capacitance limit, met setup and hold at both corners, setup at the slow corner
by 14.7 ps with the uncertainty included, on the named pair, and the corner reports listed that
pair as the one clk_adc path timed over half a period. Run 6 by hand on the same RTL and settings
gave 15.2 ps there (doc/flow.rst, Runs of one RTL). The release's half-period path from
early_a into raw_a had ended between -2.4 and +6.4 ps in four routings, so a landing had depended
on its run (doc/failures.rst). The DSP draws 14.49 mW at tt, 1.81 pJ/bit at 8 Gb/s, with every
net's activity from a gate-level run of the routed netlist on the model's stimulus, which has no
delays, so glitches are not in it. The front end and clock path draw 0.573 pJ/bit apart from it.

The real-number model around rx_core, its block parameters, the budget and the logic bench, with
their results at each corner, are described in doc/model.rst. The shortest bench of every block was
also run at seven crossed corners outside CI (ss with the high supply, ff hot with the low supply, and
the passives opposite the transistors), and signoff printed every row as met there
(doc/crossed_corners.rst). The interpolator bench was run there again with its stepped code
schedule, and every row was met; the least room is its smallest step, 0.105 ps against 0.1 at
ss_hot with 0.735 V.

The lane takes its codes from the logic. It measures the blocks at its corner in its own run
folder, as the model bench does in its own, runs the model's bring-up at 0 ppm, and preloads the trims,
weights, DC terms, data level and interpolator code that the sequencer, LMS and CDR found there.
The deck starts settled, with the trim ladders, the duty loop and the interpolator at their
operating point from time zero, and ends once the sample after the last counted one has been
captured (35.8 to 36.0 ns). In the deck rx_core sees clk_adc and the comparator outputs through
its routed clock tree and input wiring: each capture edge comes the latest routed clock latency of
its sub-ADC's capture registers after the pin, and each sub-ADC's outputs their earliest routed
input delay after theirs, at the flow corner of the lane's process (benches/lane/capture_latency.txt,
doc/flow.rst). rx_core is then replayed from reset in Icarus on the comparator outputs recorded at
those capture edges, with unknown inputs after the last one. The model is
replayed open loop on the same bits with the same codes and no noise, and the lane prints the
difference of the worst-bit margins in percent of its own. Beside the deck, the phase scan of R5
holds the transistor track-and-holds at five codes around the model's widest code (found within 16
codes of the lane's) and puts the widest eye of their held values 1.16, 2.82, 0.04, 1.85 and 0.25
codes from the model's (tt, ss_hot, ss_cold, ff_hot, ff_cold; doc/model.rst).

## CI cost

The CI run of 8935f00 (`.ci/run` in a fresh clone with an empty HOME on 8 cores of this machine)
passed with the flow inside: 929 tests, 61 of 61 spec items met, the six planted faults caught in
231 s, last line `SIGNOFF PASS`, 3811 s of wall time and 415 CPU minutes. Its sources differ from
ca08be9 in documents and one SDC comment, and `make results-table` on its values changes only the
flow's rows of doc/results.rst, the table of the CI run of ca08be9, which took 3242 s and 333 CPU
minutes. Yet each analog or model bench of more than a few CPU minutes took 1.24 to 1.33 times the
CPU of that run: the decks are the same, so the difference lies with the host, whose speed was not
measured apart. The flow started a minute into CI, beside the tests, and its reports were done 58
minutes in. On 2 cores CI cannot finish with the flow inside: 415 CPU minutes need at least 208
minutes there, against the limit of 120. Hosts differ: the same commit has taken 1.5 to 5.5 times
as long on another host, and the flow 1.6 times as long. On 8 cores of a host 1.5 times slower than
this one the run of 8935f00 would take about 95 minutes, and past about 1.9 times slower it would
not finish within 120. By bench, over the five corners, against the budget of the plan:

| Bench | CPU minutes, five corners, CI run of 8935f00 | Largest run, CPU minutes | CPU minutes, CI run of ca08be9 | Budget |
|---|---|---|---|---|
| flow (stock flow with its repairs, gate-level activity run, corner reports) | about 105 | | about 89 | 100 |
| lane (block measurements, model bring-up and replays, lane deck, phase scan) | 90.9 | 20.3 (ff_cold) | 68.9 | 80 |
| of which the lane deck alone | 62.9 | 14.2 (ff_cold) | 47.3 | 65 |
| of which the block measurements | 18.4 | 3.9 (ff_cold) | 14.2 | |
| of which the phase scan | 4.6 | 1.2 (ff_cold) | 3.4 | |
| model (its own block decks, model build and runs) | about 26, of which the block decks 18.7 | | about 21, of which the block decks 14.3 | 15 |
| interpolator | 25.6 | 5.3 (ff_cold) | 19.3 | 25 |
| comparator | 40.9 | 8.9 (ss_cold) | 31.3 | 20 |
| comparator_reach | 0.3 | 0.08 (ss_cold) | 0.2 | |
| capture | 81.7 | 16.7 (ss_cold) | 65.1 | 25 |
| sub_adc_cal | 7.3 | 1.6 (ff_hot) | 5.7 | 8 |
| tests, build, short decks, logic and the six faults | about 38 | | about 32 | 17 |

Each bench's figure sums the CPU seconds that it printed at each corner. The flow's line sums the
CPU that the stock flow's logs give for each step (100.9 minutes in the run of 8935f00, detailed
routing 80.7 of them; 86.4 and 63.5 in that of ca08be9) and about 4 minutes of activity run and
corner reports. The analog and model benches spent about 272 CPU minutes in the run of 8935f00 and
about 212 in that of ca08be9, against the plan's 180. The model bench measures its own blocks again
(about 14 CPU minutes more than when it read the lane's, in the run of ca08be9), the comparator
bench's trials and searches were shortened with every figure kept (31.3 against 44.3 in the CI run
of 65d352a), and the capture deck's clocks set no breakpoints (65.1 against 71.9). The capture,
comparator and model benches are over their lines in both runs, and on the host of 8935f00 the
lane, the interpolator and the flow are over theirs too (doc/ci_cost.rst, attempts 16 to 19, and
row ci_cost in signoff/pending). The lane deck cost 2.45 CPU s a bit time simulated at tt in the
run of 8935f00 and 1.81 in that of ca08be9.

The project's CI host runs ngspice four to five times slower than the machine of the earlier CI
runs, so every bench's time-out is three times its time on a machine of the host's kind. The CI run
of c387139 on such a machine (`.ci/run` in a fresh clone with an empty HOME, 8 cores) passed: 777
tests, every spec row but the flow's met, the four planted faults caught in 72 s, last line
`SIGNOFF OPEN`, 2677 s of wall time and 252 CPU minutes, against 3923 s and 346 CPU minutes for
c13d7bc. The capture bench runs its threshold search and its capture sequence in one deck, the
comparator bench's trim search ends each trial at its last vote, the lane and model benches then
shared their block measurements (undone since, attempt 16), and the trim fault is caught by a bench of a few CPU seconds in place of
the model bench (doc/ci_cost.rst, attempts 11 to 15). On 2 cores of that kind CI would still need
at least 126 minutes, over its 120-minute limit, and the plan's 180 CPU minutes are exceeded.

## Figures

| Figure | Made by | Source |
|---|---|---|
| [doc/img/channel_loss.png](doc/img/channel_loss.png) | `python3 tools/plot_channel.py`, an ngspice AC run of `benches/channel.sp`, on commit 465689e (the channel and the script are unchanged since) | channel model |
| [doc/img/lane_eye_tt.png](doc/img/lane_eye_tt.png) | `tools/plot_eye.py` on the lane run at tt of the CI run of commit 65d352a, the same deck that `make lane` then `make eye` give: the differential ADC input over the deck's 16 words | schematic |
| [doc/img/wire_study.png](doc/img/wire_study.png) | `make wire-study` on commit 4835d44: the worst-bit margin of the lane and of the model at every corner with `wire` 1 and 2 (doc/wire_study.rst) | schematic, and the model on parameters measured on it |
| [doc/img/training_trace_tt.png](doc/img/training_trace_tt.png) | `make training-trace` (`tools/plot_training.py`) on commit 380e2ba: bring-up at 0 ppm with `tests/cases/model_tt.params` and a trace of every word, the sequencer steps, pi_code, CDR integrator, weights and data levels against time, the trim codes of both sub-ADCs against time over the trim step, and the trims at the end of the run | the model on parameters measured at tt |
| [doc/img/margin_scan_tt.png](doc/img/margin_scan_tt.png) | `make margin-scan` (`tools/plot_margin.py`) on commit 05ace0d: worst-bit margin and errors in 32 000 bits a point against pi_code in manual mode, 48 codes either side of the locked code, with `tests/cases/model_tt.params` | the model on parameters measured at tt, with its noise and assumed jitter |

## Commands

Every make target below sets up its own virtual environment on the first run. The transistor lane
at the typical corner: the block measurements of the model bench, the model's bring-up, the lane
deck of 16 words with the codes that the logic found beside the phase scan of R5, the replay of
rx_core on the recorded comparator outputs, then the model's replay on the same bits:

    make lane

The lane deck on a 4-word run at tt, printed in CPU seconds a bit compared, the same scaled to the
deck of 16 words, and a bit time simulated:

    make lane-cost

The model bench at one corner (block decks, then bring-up, wakes and 105 600 bits at +-100 ppm on the
real-number model), and the logic bench around the model at the tt parameters:

    signoff sim signoff/geoflash.toml model --corner tt
    signoff sim signoff/geoflash.toml logic

The logic bench's parameter file, measured again at tt:

    make model-params

The shortest bench of every block at the crossed corners, outside CI:

    make crossings

The wire-load study, outside CI: the block benches, the model and the lane at every corner with
`--at wire=1` and `--at wire=2` (build/wire_study), then doc/wire_study.rst and
doc/img/wire_study.png from both runs by tools/wire_study.py:

    make wire-study

The bring-up trace and the margin scan on the model at the committed tt parameters, outside CI, into
doc/img (each builds the model and takes under two CPU minutes):

    make training-trace
    make margin-scan

The datasheet's table of every specification row at every corner (doc/results.rst), from the
values of the last `signoff run`, which RUN names:

    make results-table RUN="the CI run of ca08be9"

The lane's routed capture latency (benches/lane/capture_latency.txt), from the corner reports of
the last `make flow`, with the run that made them named:

    python3 tools/capture_latency.py --run "the CI run of ca08be9"

The tests that CI runs (pytest over the generators, measurements, logic and co-simulation):

    make test

CI (`.ci/run`) installs what it needs, builds everything from source, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, its wall time and
the summed CPU time of everything it ran.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice, Icarus Verilog, Verilator (the model) and Yosys. It
runs the benches at the five corners and holds each figure to the specification's locked limits in
`signoff/geoflash.limits.toml`. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the one list of what is not met or
not built yet.

`signoff run signoff/geoflash.toml --release` was run once on commit 65d352a, in the clone of its
CI run after CI had finished, with the release bars (nothing may stand open). It ran every check
again in 40 minutes on 8 cores and printed `PASS spec 60 of 60 items passed`, `PASS faults 6 of 6
items passed` and the last line `SIGNOFF PASS geoflash: 2 passed; not applicable: lock, logic,
liberty, arcs, reference, rebuilt, goals`. The lock check had nothing to compare in that clone,
which has no locked files beside it, and `signoff lock` in the project's own checkout printed
`LOCK PASS`. No release run was made on ca08be9, whose CI run printed `SIGNOFF PASS`. The six
rows in `signoff/pending` are the project's own and judge no sign-off item: two are listed misses
of the logic bench that do not count in its failures (phase_hold_synthetic and
weights_shared_post_cursor), one is CI's cost against the plan's lines and on a 2-core host
(ci_cost), and three are finds on the capture and comparator benches (capture_search_ff_cold,
comparator_decision_row and comparator_offset_step).

The faults check of the sign-off plants six faults in copies of the project and its build, and
holds each to one row. Five are patches in `tests/faults/` to the circuits or the RTL, and one
damages the routed layout. A reference-ladder segment written as 8.33 ohm in place of 83.3 ohm is
caught by ladder_level, for which `signoff sim` of the ref_ladder bench on a patched copy of commit
623a223 printed 8.86 mV at tt, 11.29 mV at both ss corners and 8.30 mV at both ff corners against
at most 5 mV, where the same copy without the patch printed 0.01, 3.49 and 3.51 mV. A CTLE
degeneration capacitor written as 21 fF in place of 210 fF is caught by ctle_peaking, for which the
ctle_ac bench printed 4.36 to 4.81 dB over the five corners against at least 8 dB, and 9.30 to
10.63 dB without the patch. With that capacitor the model bench at tt still met every binding row,
its worst-bit margin down from 55.0 to 30.9 mV, because the FFE and DFE take up most of the lost
peaking. The comparator's two trim replica gates swapped, so that a higher code raises the
threshold, are caught by comparator_trim_reach_nominal, which holds the reach of a comparator
without mismatch from the balance code to at least 80 mV on its shorter side, signed. On a patched
copy of ba3794d the comparator_reach bench printed -98.12 mV at tt and at ff_cold and exited
normally, where the same commit without the patch printed 86.88 mV (ss_hot) to 97.50 mV (ff_cold)
over the five corners. A link that does not come up on the model, or a run that fails one of the
model's assertions, is a failed figure and not a stopped bench: the bench prints the reason and
bits = 0, and no bring-up, wake, error or margin figure.

Two faults are in the logic, and both are caught by logic_bench. One swaps the Mueller-Muller
detector's two outputs in rtl/cdr.sv, so the CDR steers away from the eye centre, and the logic
bench printed failures = 25 on a patched copy of cbef638. The other inverts the DFE tap's update in
rtl/lms.sv, and the bench's weight check on the post-cursor pulse finds w2 of both banks 12 and 13
steps from the least-squares weights (doc/model.rst).

The sixth, `tests/faults/hold_buffers_removed.tcl`, takes the 70 hold buffers out of the routed
database and wires each one's input to its loads, as if the flow's hold repair had been left out,
and is caught by hold_slack_fast. On a copy of the CI build of 2c34dbc the flow bench printed
-13.9 ps at the fast corner and -17.2 ps at the slow one, against +15.5 and +31.6 ps without it, in
69 s. The faults check of the CI run of 65d352a caught all six in 198 s, this one with -14.2 ps of
hold at the fast corner. It is a script that damages the built database and not a patch, because a change to the
flow's sources would route rx_core again inside the faults check (doc/flow.rst, Planted layout
fault).

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, the parents sub_adc and rx_afe, wire loads, the mismatch include |
| rtl/ | rx_core and its modules |
| flow/ | the ORFS configuration, SDC and script that `make flow` runs on rx_core (doc/flow.rst) |
| model/ | the real-number model around rx_core (doc/model.rst) |
| budget/ | the vertical margin budget after the ADC-DSP reference receiver model |
| benches/ | ngspice decks and command benches, the generated channel, the co-simulation wrapper |
| geoflash/ | Python: channel, PRBS transmitter, trim search, pulse fit, equaliser fit, margin, lane, block parameters, model runner, model against lane |
| tools/ | generators and plot scripts |
| tests/ | pytest; tests/cases holds inputs written here, tests/faults the planted faults, tests/fixtures files taken from elsewhere |
| doc/ | datasheet with its generated results table, logic implementation, model, design review, design failures, CTLE headroom, registers, plots |
| signoff/ | the configuration, the locked limits and the pending list |

Python packages come from PyPI into a virtual environment, build/venv, that the Makefile makes
before any target that needs it: numpy, scipy, matplotlib and pytest.
