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

All figures come from the schematic (ASAP7 SPICE netlists with estimated wire loads, no layout)
and were printed by the benches that `signoff` ran in the CI run of commit b4117c1. The lane figures are from the `lane` bench at
each corner; the block figures from the block benches named in the first column.

| Figure (bench) | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 errors, pad to word (lane) | 0 | 0 | 0 | 0 | 0 | stopped |
| Bits compared (lane) | >= 254 | 288 | 288 | 288 | 288 | stopped |
| Vertical margin after FFE and DFE, worst bit (lane), mV | >= 20 | 73.1 | 63.0 | 83.4 | 36.6 | stopped |
| Energy, front end and clock path (lane), pJ/bit | <= 1.5 (stretch, tt) | 0.537 | 0.476 | 0.454 | 0.672 | stopped |
| Differential return loss to 4 GHz (input), dB | >= 12 | 16.21 | 14.57 | 14.56 | 15.99 | 16.00 |
| Comparator offset after trim, worst of 30 (comparator), mV | <= 8 | 2.5 | 2.5 | 2.5 | 3.5 | 3.5 |
| Comparator trim reach, shorter side, worst of 30 (comparator), mV | >= 45 | 87 | 87 | 87 | 93 | 93 |
| Comparator offset before trim, worst of 30 (comparator), mV | reported | 35 | 35 | 35 | 35 | 35 |
| Largest interpolator step (interpolator), ps | <= 4 | 2.32 | 2.66 | 2.80 | 3.02 | 2.25 |
| Smallest interpolator step (interpolator), ps | >= 0.1 | 1.23 | 0.49 | 1.05 | 0.35 | 1.49 |
| Interpolator span, code 0 to 127 (interpolator), ps | 246 to 250 | 248.7 | 248.9 | 248.4 | 249.5 | 248.4 |
| CTLE pole with doubled wire load (ctle_ac), GHz | >= 6 | 8.21 | 6.52 | 6.62 | 10.30 | 10.42 |
| CTLE long-run output (ctle_step), mV | <= 150 | 95.6 | 84.0 | 111.2 | 73.5 | 101.5 |
| CTLE least tail Vsd, inputs swept by 150 mV (ctle_dc), mV | >= 80 | 188 | 183 | 136 | 241 | 194 |

At ff_cold the lane stopped on a time step too small at 44 ns, before its last words, so it gives
no figure there; that corner stands in `signoff/pending`. The energy at tt is 2.69 mW from the
supply and 1.61 mW into the interpolator's input terminations from the bench clocks.

The comparator figures are read to 0.5 mV (trimmed) and 1 mV (raw) by the bench's bisection.
The lane counts errors against the transmitted PRBS7 after one alignment, not with the
self-synchronising checker. A run of a few hundred bits proves no low error rate.


## Figures

| Figure | Made by | Source |
|---|---|---|
| [doc/img/channel_loss.png](doc/img/channel_loss.png) | `python3 tools/plot_channel.py`, an ngspice AC run of `benches/channel.sp` | channel model |
| [doc/img/lane_eye_tt.png](doc/img/lane_eye_tt.png) | `tools/plot_eye.py` on a run of the lane deck at tt (commit 2fda2b1, the lane run resumed from the probe run of the bench), the same deck that `make lane` then `make eye` give | schematic |

## Commands

The transistor lane at the typical corner: trim search, pulse deck, aperture deck at every fourth
interpolator code, then the lane deck of 16 words (see CI cost below for its CPU):

    make lane

The lane deck alone on a 64-bit run at tt, printed in CPU seconds a bit compared and a bit time
simulated:

    make lane-cost

The interpolator bench at the crossed corners, outside CI:

    make crossings

The tests that CI runs (pytest over the generators, measurements, logic and co-simulation):

    make test

CI (`.ci/run`) installs what it needs, builds everything from source, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, its wall time and
the summed CPU time of everything it ran.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
runs the benches at the five corners and holds each figure to the specification's locked limits in
`signoff/geoflash.limits.toml`. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the one list of what is not met or
not built yet.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, the parents sub_adc and rx_afe, wire loads, the mismatch include |
| rtl/ | rx_core and its modules |
| benches/ | ngspice decks and command benches, the generated channel, the co-simulation wrapper |
| geoflash/ | Python: channel, PRBS transmitter, trim search, pulse fit, equaliser fit, margin, lane |
| tools/ | generators and plot scripts |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files taken from elsewhere |
| doc/ | datasheet, design review, design failures, CTLE headroom, registers, plots |
| signoff/ | the configuration, the locked limits and the pending list |

Python packages come from PyPI in a virtual environment that `.ci/run` makes: numpy, scipy,
matplotlib and pytest.
