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
                         ^ pi_therm[31:0], pi_quad[1:0]                                  v
                         +------------------------------- rx_core (SystemVerilog): capture, 1:8 demux, /8,
                           trims, cal_en, cal_sel, clk_en <-- split-phase FFE/DFE, SS-LMS, MM CDR,
                                                              sequencer, PRBS7 checker, registers
                                                              --> data[15:0] @ 500 MHz
```

## Results

All figures come from the schematic (ASAP7 SPICE netlists with estimated wire loads, no layout) or
from the model with parameters measured on the schematic, and were printed by the benches that
`signoff` ran in the CI run of commit 511adf4 (`.ci/run` in a fresh clone with an empty HOME, 495
tests passed, 42 of 48 specification items met, last line `SIGNOFF OPEN`), except the CTLE pole and
least tail Vsd rows, which come from the CI run of commit 3d62d92, whose ctle_ac and ctle_dc decks
carry a 10 Gohm shunt (doc/failures.rst); every other figure of the table came out the same in that
run. The lane figures are from
the `lane` bench at each corner, the block figures from the benches named in the first column.

| Figure (bench) | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 errors, pad to word (lane) | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared (lane) | >= 254 | 256 | 256 | 256 | 256 | 256 |
| Vertical margin after FFE and DFE, worst bit (lane), mV | >= 20 | 65.2 | 60.2 | 87.5 | 35.8 | 53.1 |
| Model against lane, worst-bit margin on the same bits (lane), % | <= 20 | 4.80 | 16.62 | 4.82 | 6.99 | 5.59 |
| Widest eye at the T/H input, lane against model (lane), codes | <= 4 (project) | 1 | 2 | 6 | 1 | 0 |
| Energy, front end and clock path (lane), pJ/bit | <= 1.5 (stretch, tt) | 0.545 | - | - | - | - |
| Differential return loss to 4 GHz (input), dB | >= 12 | 16.22 | 14.57 | 14.56 | 15.99 | 16.00 |
| Comparator offset after trim, worst of 30 (comparator), mV | <= 8 | 3.5 | 2.5 | 3.5 | 3.5 | 3.5 |
| Comparator trim reach, shorter side, worst of 30 (comparator), mV | >= 45 | 87 | 87 | 87 | 93 | 93 |
| Comparator offset before trim, worst of 30 (comparator), mV | reported | 35 | 35 | 35 | 35 | 35 |
| Largest interpolator step (interpolator), ps | <= 4 | 2.36 | 2.66 | 2.56 | 2.12 | 2.32 |
| Smallest interpolator step (interpolator), ps | >= 0.1 | 0.71 | 0.62 | 0.90 | 1.42 | 1.36 |
| Interpolator span, code 0 to 127 (interpolator), ps | 246 to 250 | 248.6 | 248.8 | 249.5 | 248.2 | 248.3 |
| Duty cycle of ck_a, worst code (interpolator), % | 45 to 55 (project) | 49.4 | 49.2 | 49.4 | 50.6 | 50.1 |
| Duty cycle of ck_b, worst code (interpolator), % | 45 to 55 (project) | 49.4 | 49.2 | 49.4 | 50.7 | 50.2 |
| T/H break-before-make at 45 % duty (track_hold), ps | >= 1 (project) | 15.4 | 16.7 | 16.2 | 14.8 | 14.7 |
| T/H break-before-make at 55 % duty (track_hold), ps | >= 1 (project) | 6.8 | 9.5 | 8.1 | 5.7 | 5.0 |
| T/H settling error at 45 % duty (track_hold), mV | <= 2 (project) | 0.33 | 1.52 | 0.96 | 0.12 | 0.07 |
| Hold nodes against tap pair k in cal, all k (ref_ladder), mV | <= 0.5 (project) | 0.001 | 0.024 | 0.000 | 0.031 | 0.000 |
| Sub-ADC in cal with PRBS7, worst of k = 0, 7, 14 (sub_adc_cal), mV | <= 1 (project) | 0.15 | 0.55 | 0.42 | 0.11 | 0.16 |
| CTLE pole with doubled wire load (ctle_ac), GHz | >= 6 | 8.07 | 6.42 | 6.53 | 10.10 | 10.22 |
| CTLE long-run output (ctle_step), mV | <= 150 | 95.6 | 84.0 | 111.2 | 73.5 | 101.5 |
| CTLE least tail Vsd, inputs swept by 150 mV (ctle_dc), mV | >= 80 | 187 | 183 | 136 | 241 | 194 |
| Bring-up, worst of 0 and +-100 ppm (model), us | <= 100 | 4.91 | 7.47 | 8.49 | 4.39 | 3.88 |
| Wake from idle, worst of six (model), us | <= 2 | 0.017 | 0.017 | 0.017 | 0.017 | 0.017 |
| Errors after lock at +-100 ppm (model) | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits checked after lock, each of +-100 ppm (model) | >= 100 000 | 105 616 | 105 616 | 105 616 | 105 616 | 105 616 |
| Vertical margin, worst bit, with noise (model), mV | reported (stretch) | 55.16 | 61.56 | 75.16 | 35.78 | 44.69 |
| Estimated margin at 1e-12 (model), mV | >= 10 (stretch) | 58.08 | 53.56 | 72.97 | 29.19 | 38.22 |
| Vertical margin from the budget, mV | reported (stretch) | 50.38 | 43.23 | 57.11 | 22.15 | 31.21 |
| Failed checks of the logic bench (logic, tt only) | 0 | 0 | - | - | - | - |
| Outputs unknown after reset (logic, tt only) | 0 | 0 | - | - | - | - |

The model figures come from the real-number model with parameters that the `model` bench measured on
the schematic at the same corner. Its runs add the measured hold-node noise (0.85 to 1.12 mV rms) and
0.3 ps rms of sampling jitter, which is assumed, not measured; the estimate at 1e-12 takes 7.03 sigma
of both off the noise-free worst-bit margin, and a run of 105 616 bits proves no low error rate. The
logic bench also prints three listed misses that it does not count (doc/model.rst).

The lane counts errors against the transmitted PRBS7 after one alignment, over 16 words (256 bits)
after settling, which proves no low error rate. The energy at tt is 2.75 mW from the supply and
1.61 mW into the interpolator's input terminations from the bench clocks. The comparator figures
are read to 0.5 mV (trimmed) and 1 mV (raw) by the bench's bisection.

The real-number model around rx_core, its block parameters, the budget and the logic bench, with
their results at each corner, are described in doc/model.rst. The shortest bench of every block was
also run at seven crossed corners outside CI (ss with the high supply, ff hot with the low supply, and
the passives opposite the transistors), and signoff printed every row as met there
(doc/crossed_corners.rst); the least room is the smallest interpolator step, 0.27 ps at ss_hot with
0.735 V.

The lane takes its codes from the logic. It measures the blocks at its corner as the model bench
does (benches share no results), runs the model's bring-up at 0 ppm, and preloads the trims,
weights, DC terms, data level and interpolator code that the sequencer, LMS and CDR found there
(code 27 at tt, 9, 16, 41 and 109 at ss_hot, ss_cold, ff_hot and ff_cold). After the transistor
deck it replays the model open loop on the same bits with the same codes and no noise, moves the
model's samples onto the lane's bits by the PRBS alignment of both (the two word clocks start a
clk_adc cycle apart at ss_hot, ss_cold and ff_hot), and prints the difference of the worst-bit
margins in percent of the lane's. Of the 256 samples, 63, 49, 150, 36 and 87 have codes one apart
(none more); the eye height at the track-and-hold input is 141.2 against 137.8 mV at tt, and
within 6 mV at every corner. The model's pulse deck carries the lane's mismatch of the CTLE and
both track-and-hold switches, so the model's dc is the lane's (doc/failures.rst). The scan of R5
samples the lane's waveform and the model's pulse at the instants of every code: their widest eyes
lie 1, 2, 6, 1 and 0 codes apart, so the row misses at ss_cold (signoff/pending).

## CI cost

The CI run of commit 3d62d92 took 5613 s of wall time on 8 cores and 577 CPU minutes in all, far over
the aim of 180 CPU minutes, so it would not finish inside 120 minutes on 2 cores. The runs, the four
attempts at the cost and the analysis that puts the aim out of reach of the present lane are in
doc/ci_cost.rst. By bench, over the five corners:

| Bench | CPU minutes, five corners | Largest run, CPU minutes |
|---|---|---|
| lane (block measurements, model bring-up and replay, lane deck) | 273 | 60 (ff_cold) |
| of which the lane deck alone | 190 | 45 (ff_cold) |
| of which the lane's block measurements | 79 | 21 (ss_cold) |
| interpolator | 100 | 21 (ss_cold) |
| model (block decks 81, model build and runs about 5) | 86 | 22 (ss_cold) |
| comparator | 74 | 20 (ss_cold) |
| sub_adc_cal | 19 | |
| logic (tt only) | 3 | |
| tests, decks and the rest | 22 | |

The lane deck cost 5.43 CPU s a bit time simulated at tt in this run (46 ns for 256 bits compared),
6.77 at ff_hot and 7.32 at ff_cold with their 1.5 ps step, against the 1.5 of the plan; the same deck
at tt ran at 5.44 on the machine with fewer runs beside it. `make lane-cost` ran once on a 64-bit
deck at tt before the interlocked track-and-holds were merged: 6.9 CPU s a bit time and 19.0 a
compared bit, with the machine loaded by other runs. Matrix load, the evaluation of the BSIM-CMG
devices, takes 87 % of the lane's analysis time; by runs of the block groups at tt, the 30
comparators take about 29 CPU s a simulated ns, the interpolator and clock driver about 11 and the
front end about 2. The first 14.5 ns of every lane deck only fill the logic's pipeline. The model
bench and the lane each measure the blocks at their corner, because benches share no results, and
most of that CPU is the aperture deck and the comparator offsets at three trim codes.

## Figures

| Figure | Made by | Source |
|---|---|---|
| [doc/img/channel_loss.png](doc/img/channel_loss.png) | `python3 tools/plot_channel.py`, an ngspice AC run of `benches/channel.sp` | channel model |
| [doc/img/lane_eye_tt.png](doc/img/lane_eye_tt.png) | `tools/plot_eye.py` on the lane run at tt of the CI run of commit dd7d283, the same deck that `make lane` then `make eye` give | schematic |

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

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, the parents sub_adc and rx_afe, wire loads, the mismatch include |
| rtl/ | rx_core and its modules |
| model/ | the real-number model around rx_core (doc/model.rst) |
| budget/ | the vertical margin budget after the ADC-DSP reference receiver model |
| benches/ | ngspice decks and command benches, the generated channel, the co-simulation wrapper |
| geoflash/ | Python: channel, PRBS transmitter, trim search, pulse fit, equaliser fit, margin, lane, block parameters, model runner, model against lane |
| tools/ | generators and plot scripts |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files taken from elsewhere |
| doc/ | datasheet, design review, design failures, CTLE headroom, registers, plots |
| signoff/ | the configuration, the locked limits and the pending list |

Python packages come from PyPI into a virtual environment, build/venv, that the Makefile makes
before any target that needs it: numpy, scipy, matplotlib and pytest.
