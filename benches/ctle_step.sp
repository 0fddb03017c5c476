CTLE response to the pad long-run level
.param wire=2

vsup vdd 0 {vdd}
ven en 0 {vdd}

* transmitter, 50 ohm a side, stepping the pad from -300 mV to +300 mV differential
* the edge is first order with 194 ps, the channel's 14 dB loss at 4 GHz, since a bare 20 ps edge
* never reaches the pad
vtx_p tx_p 0 exp(0 0.6 100p 194p 10n 194p)
vtx_n tx_n 0 exp(0 -0.6 100p 194p 10n 194p)
rtx_p tx_p ballp 50
rtx_n tx_n balln 50
cpackage_p ballp 0 110f
cpackage_n balln 0 110f

xterm ballp balln vcm vdd 0 rx_termination
xbias ibias_ctle ibias_pi en vdd 0 bias

* interpolator bias input
npi_diode ibias_pi ibias_pi 0 0 nmos_lvt l=20n nfin=8

xctle ballp balln outp outn ibias_ctle en vdd 0 ctle

* both track-and-holds in track, with the output and hold wires
* the 15 comparator inputs on each hold node are taken as 6 fF (0.4 fF each)
vck ck 0 {vdd}
vckb ckb 0 0
vcal cal 0 0
* both in track, which loads the equaliser more than the chip, where one tracks at a time,
* so the interlock is held open by a low lock
vref ref_src 0 0.12
rref ref_src ref 1k
xth_a outp outn hold_ap hold_an ck ckb cal
+ cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_a cal vdd 0 track_hold
xth_b outp outn hold_bp hold_bn ck ckb cal
+ cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_b cal vdd 0 track_hold
cwire_p outp 0 {8f*wire*cspread}
cwire_n outn 0 {8f*wire*cspread}
chold_ap hold_ap 0 {5f*wire*cspread}
chold_an hold_an 0 {5f*wire*cspread}
chold_bp hold_bp 0 {5f*wire*cspread}
chold_bn hold_bn 0 {5f*wire*cspread}
ccomparators_ap hold_ap 0 6f
ccomparators_an hold_an 0 6f
ccomparators_bp hold_bp 0 6f
ccomparators_bn hold_bn 0 6f

* 10 Gohm on every node, 70 pA at most: at -40 C gmin and source stepping failed with the hold
* nodes and the cal bus held only by off switches, and the transient fallback that took over
* left the bias loop short of settled (Design failures: operating point of the front-end deck benches)
.options rshunt=1e10

.control
* centre the transmitter on the tap, starting from a long run of zeros
op
let tap = v(vcm)
let start_p = tap - 0.3
let start_n = tap + 0.3
let final_p = tap + 0.3
let final_n = tap - 0.3
alter @vtx_p[exp] = [ $&start_p $&final_p 100p 194p 10n 194p ]
alter @vtx_n[exp] = [ $&start_n $&final_n 100p 194p 10n 194p ]

tran 0.5p 3n 0 0.5p
linearize v(ballp) v(balln) v(outp) v(outn)
let pad = v(ballp) - v(balln)
let out = v(outp) - v(outn)
let points = length(out)

* settled level over the last 500 ps
let first = points - 1000
let settled_out = out[first, points - 1]
let settled_pad = pad[first, points - 1]
let longrun_out_mv = 1000*abs(mean(settled_out))
let longrun_pad_mv = 1000*abs(mean(settled_pad))
let peak_out_mv = 1000*vecmax(abs(out))
print longrun_pad_mv longrun_out_mv peak_out_mv
echo ctle_step_complete
.endc
.end
