track_hold settling and pedestal at the top of the input range

.param wire=2
.param cm=0.12 full=0.075

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* 4 GHz clock, 20 ps edges through the driver resistance
vck ck_src 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
vckb ckb_src 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
rck ck_src ck 100
rckb ckb_src ckb 100
cck ck 0 {15f*wire*cspread}
* ckb also clocks the 15 comparators, about 1 fF of clock pin each
cckb ckb 0 {15f*wire*cspread+15f}

* input from -full scale to +full scale, -full scale and zero, each step at the start of a track
vinp srcp 0 pwl(0 {cm-full} 800p {cm-full} 820p {cm+full} 1300p {cm+full} 1320p {cm-full}
+ 1800p {cm-full} 1820p {cm})
vinn srcn 0 pwl(0 {cm+full} 800p {cm+full} 820p {cm-full} 1300p {cm-full} 1320p {cm+full}
+ 1800p {cm+full} 1820p {cm})
* equaliser output resistance and wire
rsp srcp inp 300
rsn srcn inn 300
cinp inp 0 {8f*wire*cspread}
cinn inn 0 {8f*wire*cspread}

* tap levels for the idle calibration switches
vref ref_src 0 {cm}
rref ref_src ref 1k
xdut inp inn outp outn ck ckb vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_a gate_b vdd vss track_hold
* the other sub-ADC samples the same nets in the opposite phase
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
tran 0.5p 2300p
let vout = v(outp)-v(outn)
let vin = v(srcp)-v(srcn)

* held values, 45 ps into each hold
meas tran hold3 find vout at=990p
meas tran hold4 find vout at=1240p
meas tran hold5 find vout at=1490p
meas tran hold6 find vout at=1740p
meas tran hold8 find vout at=2240p
meas tran level find vin at=1240p

* tracking error of the step to +full scale
meas tran early find vout at=850p
meas tran late find vout at=890p

* settling error against the next, settled sample of the same level, so the pedestal drops out
let error_plus = abs(hold3-hold4)
let error_minus = abs(hold5-hold6)
let settle_error_mv = 500*(error_plus+error_minus+abs(error_plus-error_minus))
let tau_ps = 40/ln((level-early)/(level-late))

let ped_plus = abs(hold4-level)
let ped_minus = abs(hold6+level)
let ped_zero = abs(hold8)
let ped_side = (ped_plus+ped_minus+abs(ped_plus-ped_minus))/2
let pedestal_mv = 500*(ped_side+ped_zero+abs(ped_side-ped_zero))
* break before make, this switch must fall below 0.3 V before the other sub-ADC's switch
* rises past it (0.3 V is about where a switch at the bottom of the input range conducts)
meas tran opened when v(gate_a)=0.3 fall=4
meas tran closed when v(gate_b)=0.3 rise=4
let break_ps = 1e12*(closed-opened)
print settle_error_mv tau_ps pedestal_mv break_ps
echo track_hold bench complete
.endc
.end
