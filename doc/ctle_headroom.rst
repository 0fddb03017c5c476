CTLE headroom
=============

The CTLE is a PMOS-input pair with source degeneration, one tail per side and
resistor loads to vss. A passive shelf is placed ahead of the gates: a series
2 kΩ ∥ 100 fF on each side and 4 kΩ across the two gates. The shelf halves the
differential level at DC and passes the high frequencies, so it adds to the
peaking. The pad common mode comes from the termination tap at 5/30.5 of vdd
(0.115 V at tt, 0.109 V at ss, 0.121 V at ff). The tails mirror the 20 µA
V/R reference of the bias block, and the loads are of the same resistor type,
so the output common mode stays near 0.12 V over the resistor spread.

======================  ==========================  ============================================
Element                 Value                       Reason
======================  ==========================  ============================================
Nin_p, Nin_n            240 fins                    2.3 µA a fin at 545 µA a side
Ntail_p, Ntail_n        218 fins                    27 times the 8-fin mirror diode
rload_p, rload_n        220 Ω                       output pole with both sampler loads
rdegen ∥ cdegen         385 Ω ∥ 210 fF              DC gain near −9 dB, zero near 2 GHz
Shelf                   2 kΩ ∥ 100 fF, 4 kΩ across  gate swing of a long run halved
======================  ==========================  ============================================

Headroom conditions
-------------------

Two cases bound the gate level (Design review of the architecture plan,
finding R4).

At ss_cold a long run raises one gate. That side is starved, and its tail must
keep at least 80 mV between source and drain::

    vdd - (Vg + Vsg) >= 80 mV

At ff_hot a long run lowers one gate. That pair device carries the most current
and drives the highest output, and it must stay saturated::

    (Vg + Vsg) - Vout >= 100 mV

The pair bound of 100 mV is about 3 kT/q at 100 °C, where a device in weak
inversion carries 95 % of its saturated current. The kit's PMOS at ff_hot is
softer than that (its output conductance at 100 mV is still about four times
the value above 200 mV), so the bound is a floor and not a margin.

Hand check
----------

Vsg is taken from the kit threshold (|Vth| at 300 nA a fin) with a
subthreshold slope of 70 mV a decade at 25 °C, scaled with absolute
temperature (55 mV at −40 °C, 88 mV at 100 °C)::

    Vsg = |Vth| + S log10(I / 300 nA)

The starved side at ss_cold is taken at 1 µA a fin (|Vth| = 0.276 V, so
Vsg = 0.305 V). The heavy side at ff_hot is taken at 3 µA a fin
(|Vth| = 0.178 V, so Vsg = 0.266 V). A long run is ±300 mV differential at the
pad, 150 mV a side. The highest output is taken at the DC gain limit of
−6.6 dB, 0.12 V + 0.5 × 0.468 × 0.300 V = 0.190 V.

=====================================  ================  ================
Quantity                               Without shelf     With shelf
=====================================  ================  ================
ss_cold gate, tap 0.109 V + swing      0.259 V           0.184 V
ss_cold source of the starved side     0.564 V           0.489 V
ss_cold tail Vsd (at least 80 mV)      101 mV            176 mV
ff_hot gate, tap 0.121 V − swing       −0.030 V          0.045 V
ff_hot source of the heavy side        0.236 V           0.311 V
ff_hot pair Vsd (at least 100 mV)      46 mV             121 mV
=====================================  ================  ================

Without the shelf the tail closes at ss_cold, but the pair at ff_hot keeps only
46 mV and leaves saturation on every long run. The shelf is therefore part of
the design, and both cases then close by hand.

A one-sided swing is harder on the shelf than a long run, because the shelf
divides only the differential part. When one pad moves 150 mV with the other
held, its gate moves 113 mV, against 75 mV on a long run. By hand this gives a
tail Vsd of 139 mV at ss_cold and a pair Vsd of 119 mV at ff_hot (output taken
at 0.155 V).

Simulated figures
-----------------

The ctle_dc bench sweeps each pad ±150 mV about the tap with the other held,
then both pads in opposition up to ±300 mV differential, with both
track-and-holds as the load. It prints the least figure of all sweeps
(``tail_vsd_min_mv``, ``pair_vsd_min_mv``) and that of the long run alone
(``tail_vsd_longrun_mv``, ``pair_vsd_longrun_mv``). The figures below were
printed by ``signoff sim signoff/geoflash.toml ctle_dc --corner CORNER``.

=========  ===============  ===============  ===============  ===============
Corner     Tail, least      Pair, least      Tail, long run   Pair, long run
=========  ===============  ===============  ===============  ===============
tt         187 mV           180 mV           237 mV           205 mV
ss_hot     183 mV           160 mV           231 mV           186 mV
ss_cold    136 mV           209 mV           186 mV           233 mV
ff_hot     241 mV           149 mV           290 mV           173 mV
ff_cold    194 mV           199 mV           244 mV           222 mV
=========  ===============  ===============  ===============  ===============

The tail figure at ss_cold agrees with the hand check (136 mV against 139 mV
one-sided, 186 mV against 176 mV on a long run). The pair figure at ff_hot is
higher than by hand (149 mV against 119 mV), mainly because the simulated DC
gain is −9.3 dB rather than the −6.6 dB limit, so the output rises less.

Long-run level
--------------

The ctle_step bench steps the pad from −300 mV to +300 mV differential through
50 Ω a side, with the 110 fF package at the ball and both track-and-holds as
the load. The edge is first order with a time constant of 194 ps, which is the
channel's 14 dB loss at 4 GHz. A bare 20 ps edge never reaches the pad, and
with it the peak reads 219 mV at tt (a scratch run of this deck with a 20 ps
time constant). The figures were printed by ``signoff sim signoff/geoflash.toml
ctle_step --corner CORNER``. Both must stay inside the ±150 mV full scale.

=========  ===============  ===============  ===============
Corner     Pad level        Settled output   Peak output
=========  ===============  ===============  ===============
tt         298 mV           96 mV            96 mV
ss_hot     319 mV           84 mV            93 mV
ss_cold    319 mV           111 mV           124 mV
ff_hot     274 mV           73 mV            73 mV
ff_cold    274 mV           102 mV           102 mV
=========  ===============  ===============  ===============

The pad level follows the termination spread (57.5 Ω at ss, 42.5 Ω at ff)
against the 50 Ω source.
