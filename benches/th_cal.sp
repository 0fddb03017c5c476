track_hold in calibration with live data at the input

.param wire=2
.param cm=0.12 full=0.075

* supply and calibration on
vdd vdd 0 {vdd}
vss vss 0 0
vcal cal 0 {vdd}

* 4 GHz clock, 20 ps edges through the driver resistance
vck ck_src 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
vckb ckb_src 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
rck ck_src ck 100
rckb ckb_src ckb 100
cck ck 0 {15f*wire*cspread}
* ckb also clocks the 15 comparators, about 1 fF of clock pin each
cckb ckb 0 {15f*wire*cspread+15f}

* 125 ps bits of a PRBS7 stretch, each edge ending 10 ps before a measurement
vinp srcp 0 pwl(0 {cm+full} 180p {cm+full} 200p {cm-full} 805p {cm-full} 825p {cm+full}
+ 1055p {cm+full} 1075p {cm-full} 1555p {cm-full} 1575p {cm+full} 1680p {cm+full}
+ 1700p {cm-full} 1805p {cm-full} 1825p {cm+full} 1930p {cm+full} 1950p {cm-full}
+ 2305p {cm-full} 2325p {cm+full} 2805p {cm+full} 2825p {cm-full} 3055p {cm-full}
+ 3075p {cm+full} 3180p {cm+full} 3200p {cm-full} 3555p {cm-full} 3575p {cm+full}
+ 3680p {cm+full} 3700p {cm-full} 3805p {cm-full} 3825p {cm+full} 4055p {cm+full}
+ 4075p {cm-full} 4305p {cm-full} 4325p {cm+full} 4680p {cm+full} 4700p {cm-full}
+ 4805p {cm-full} 4825p {cm+full} 4930p {cm+full} 4950p {cm-full})
vinn srcn 0 pwl(0 {cm-full} 180p {cm-full} 200p {cm+full} 805p {cm+full} 825p {cm-full}
+ 1055p {cm-full} 1075p {cm+full} 1555p {cm+full} 1575p {cm-full} 1680p {cm-full}
+ 1700p {cm+full} 1805p {cm+full} 1825p {cm-full} 1930p {cm-full} 1950p {cm+full}
+ 2305p {cm+full} 2325p {cm-full} 2805p {cm-full} 2825p {cm+full} 3055p {cm+full}
+ 3075p {cm-full} 3180p {cm-full} 3200p {cm+full} 3555p {cm+full} 3575p {cm-full}
+ 3680p {cm-full} 3700p {cm+full} 3805p {cm+full} 3825p {cm-full} 4055p {cm-full}
+ 4075p {cm+full} 4305p {cm+full} 4325p {cm-full} 4680p {cm-full} 4700p {cm+full}
+ 4805p {cm+full} 4825p {cm-full} 4930p {cm-full} 4950p {cm+full})
* equaliser output resistance and wire
rsp srcp inp 300
rsn srcn inn 300
cinp inp 0 {8f*wire*cspread}
cinn inn 0 {8f*wire*cspread}

* tap levels for the idle calibration switches
vref ref_src 0 {cm}
rref ref_src ref 1k
xdut inp inn outp outn ck ckb cal
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_a gate_b vdd vss track_hold
* the other sub-ADC runs out of cal and shows that the data reaches the hold nodes
xtwin inp inn twinp twinn ckb ck vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_b gate_a vdd vss track_hold

* hold wire, and 15 comparator inputs taken as 0.3 fF each in place of the comparator netlist
chp outp 0 {5f*wire*cspread+4.5f}
chn outn 0 {5f*wire*cspread+4.5f}
ctp twinp 0 {5f*wire*cspread+4.5f}
ctn twinn 0 {5f*wire*cspread+4.5f}

.control
* switch mismatch of 40 mV across the pair, about three sigma of the difference
alter @n.xdut.nsw_p[delvtrand]=0.02
alter @n.xdut.nsw_n[delvtrand]=-0.02
tran 0.5p 5000p
let vout = v(outp)-v(outn)
let twin = v(twinp)-v(twinn)

* hold difference 25 ps after each rising edge of ckb
meas tran diff1 find vout at=460p
meas tran diff2 find vout at=710p
meas tran diff3 find vout at=960p
meas tran diff4 find vout at=1210p
meas tran diff5 find vout at=1460p
meas tran diff6 find vout at=1710p
meas tran diff7 find vout at=1960p
meas tran diff8 find vout at=2210p
meas tran diff9 find vout at=2460p
meas tran diff10 find vout at=2710p
meas tran diff11 find vout at=2960p
meas tran diff12 find vout at=3210p
meas tran diff13 find vout at=3460p
meas tran diff14 find vout at=3710p
meas tran diff15 find vout at=3960p
meas tran diff16 find vout at=4210p
meas tran diff17 find vout at=4460p
meas tran diff18 find vout at=4710p
meas tran diff19 find vout at=4960p

let worst = 0
let worst = (worst+abs(diff1)+abs(worst-abs(diff1)))/2
let worst = (worst+abs(diff2)+abs(worst-abs(diff2)))/2
let worst = (worst+abs(diff3)+abs(worst-abs(diff3)))/2
let worst = (worst+abs(diff4)+abs(worst-abs(diff4)))/2
let worst = (worst+abs(diff5)+abs(worst-abs(diff5)))/2
let worst = (worst+abs(diff6)+abs(worst-abs(diff6)))/2
let worst = (worst+abs(diff7)+abs(worst-abs(diff7)))/2
let worst = (worst+abs(diff8)+abs(worst-abs(diff8)))/2
let worst = (worst+abs(diff9)+abs(worst-abs(diff9)))/2
let worst = (worst+abs(diff10)+abs(worst-abs(diff10)))/2
let worst = (worst+abs(diff11)+abs(worst-abs(diff11)))/2
let worst = (worst+abs(diff12)+abs(worst-abs(diff12)))/2
let worst = (worst+abs(diff13)+abs(worst-abs(diff13)))/2
let worst = (worst+abs(diff14)+abs(worst-abs(diff14)))/2
let worst = (worst+abs(diff15)+abs(worst-abs(diff15)))/2
let worst = (worst+abs(diff16)+abs(worst-abs(diff16)))/2
let worst = (worst+abs(diff17)+abs(worst-abs(diff17)))/2
let worst = (worst+abs(diff18)+abs(worst-abs(diff18)))/2
let worst = (worst+abs(diff19)+abs(worst-abs(diff19)))/2
let live = vecmax(abs(twin))
let residual_mv = 1000*worst
* no live data at the other sub-ADC voids the figure
if live < 0.1
  let residual_mv = 1000
end
meas tran hold_cm find v(outp) at=4960p
let live_mv = 1000*live
print residual_mv live_mv hold_cm
echo th_cal bench complete
.endc
.end
