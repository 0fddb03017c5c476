# geoflash-receiver

geoflash-receiver is the receive half of an 8 GBd NRZ port on ASAP7 LVT FinFETs at 0.7 V. A
ground-referenced analog front end (50 ohm termination, one source-degenerated CTLE) feeds two
4-bit flash sub-ADCs that sample on opposite edges of one interpolated 4 GHz clock. Everything after
the comparators is synthesisable SystemVerilog on a 500 MHz word clock divided from that clock. Each
sub-ADC has its own FFE weight bank, DFE tap and DC term (the split-phase equaliser), so gain, offset
and skew differences between the two sub-ADCs are taken out in the DSP.

```
 bench TX - channel -+- rx_termination -- ctle --+-- track_hold A -- 15 x comparator A --+
 (PRBS7, 50 ohm)     |  (50 ohm/side, vcm)       +-- track_hold B -- 15 x comparator B --+ therm_a, therm_b
                     |                             ref_ladder A/B ---------+             |
 bench 4 GHz I/Q -- phase_interp -- clock_driver -- ck_a, ck_b (opposite edges) ---------+
                         ^ pi_therm[31:0], pi_quad[1:0]                                  v
                         +------------------------------- rx_core (SystemVerilog): capture, 1:8 demux, /8,
                                    trims, cal_en, clk_en <-- split-phase FFE/DFE, PRBS7 checker,
                                                              registers --> data[15:0] @ 500 MHz
```

## Results

RESULTS_TABLE

## Commands

The main job, the transistor lane at the typical corner (about RUN_MINUTES minutes of one core):

    make lane

The tests that CI runs (pytest over the generators, measurements, logic and co-simulation):

    make test

CI (`.ci/run`) installs what it needs, builds everything from source, runs `make test`, then
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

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
