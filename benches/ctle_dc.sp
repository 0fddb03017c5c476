CTLE headroom over a one-sided input sweep
.param wire=2

vsup vdd 0 {vdd}
ven en 0 {vdd}

* the termination only supplies the tap, because a one-sided DC sweep through it would pull the tap
xterm idle_p idle_n vcm vdd 0 rx_termination

* each input driven through 50 ohm from the tap level
vsrc_p src_p 0 dc 0.1
vsrc_n src_n 0 dc 0.1
rsrc_p src_p padp 50
rsrc_n src_n padn 50

xbias ibias_ctle ibias_pi en vdd 0 bias

* interpolator bias input
npi_diode ibias_pi ibias_pi 0 0 nmos_lvt l=20n nfin=8

xctle padp padn outp outn ibias_ctle en vdd 0 ctle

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
* park both sources at the tap so that each pad rests there
op
let tap = v(vcm)
let low = tap - 0.152
let high = tap + 0.152
set tap = "$&tap"
set low = "$&low"
set high = "$&high"
alter vsrc_p dc = $tap
alter vsrc_n dc = $tap

dc vsrc_p $low $high 0.002
let tail = min(vecmin(v(vdd) - v(xctle.sp)), vecmin(v(vdd) - v(xctle.sn)))
let pair = min(vecmin(v(xctle.sp) - v(outn)), vecmin(v(xctle.sn) - v(outp)))
let span = vecmax(v(padp)) - vecmin(v(padp))
set tail_first = "$&tail"
set pair_first = "$&pair"
set span_first = "$&span"
alter vsrc_p dc = $tap

dc vsrc_n $low $high 0.002
let tail = min(vecmin(v(vdd) - v(xctle.sp)), vecmin(v(vdd) - v(xctle.sn)))
let pair = min(vecmin(v(xctle.sp) - v(outn)), vecmin(v(xctle.sn) - v(outp)))
let span = vecmax(v(padn)) - vecmin(v(padn))
let tail = min(tail, $tail_first)
let pair = min(pair, $pair_first)
let span = min(span, $span_first)
set tail_first = "$&tail"
set pair_first = "$&pair"
set span_first = "$&span"
alter vsrc_n dc = $tap

* long run, both inputs in opposition up to 300 mV differential
set offset = -0.152
set tail_run = 1
set pair_run = 1
repeat 39
  let level_p = $tap + $offset
  let level_n = $tap - $offset
  let next = $offset + 0.008
  set level_p = "$&level_p"
  set level_n = "$&level_n"
  set offset = "$&next"
  alter vsrc_p dc = $level_p
  alter vsrc_n dc = $level_n
  op
  let tail = min(v(vdd) - v(xctle.sp), v(vdd) - v(xctle.sn))
  let pair = min(v(xctle.sp) - v(outn), v(xctle.sn) - v(outp))
  let tail = min(tail, $tail_run)
  let pair = min(pair, $pair_run)
  set tail_run = "$&tail"
  set pair_run = "$&pair"
end

* 10 mV lower |Vth| on the inp device must pull outp below outn
alter vsrc_p dc = $tap
alter vsrc_n dc = $tap
alter @n.xctle.nin_p[delvtrand] = 0.01
op
let shift = v(outp) - v(outn)
set shift = "$&shift"

let tail_vsd_longrun_mv = 1000*$tail_run
let pair_vsd_longrun_mv = 1000*$pair_run
let tail_vsd_min_mv = 1000*min($tail_first, $tail_run)
let pair_vsd_min_mv = 1000*min($pair_first, $pair_run)
let pad_sweep_mv = 1000*$span_first
let nin_p_shift_mv = 1000*$shift
print tail_vsd_min_mv pair_vsd_min_mv tail_vsd_longrun_mv pair_vsd_longrun_mv pad_sweep_mv nin_p_shift_mv
echo ctle_dc_complete
.endc
.end
