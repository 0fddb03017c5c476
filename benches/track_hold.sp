track_hold settling, pedestal and break-before-make at 45, 50 and 55 % duty

.param wire=2
.param cm=0.12 full=0.075

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* tap levels for the idle calibration switches
vref ref_src 0 {cm}
rref ref_src ref 1k

* each copy has two clock rails of the same duty half a period apart, as the clock driver gives;
* a rail is ck of one sub-ADC and ckb of the other, and clocks 15 comparators (about 1 fF each)
* through 100 ohm with 20 ps edges. Duty is the share of the period that ckb is low, which is the
* track without the interlock, so at 55 % the two tracks overlap by 12.5 ps
* the input steps at the start of a track through the equaliser's 300 ohm and wire, and both
* rails start high, so both switches are open at the operating point

* 45 % duty, the sampling edge of ckb at 175 ps in every copy
vq45 q45_src 0 pulse({vdd} 0 62.5p 20p 20p 92.5p 250p)
vp45 p45_src 0 pulse({vdd} 0 187.5p 20p 20p 92.5p 250p)
rq45 q45_src q45 100
rp45 p45_src p45 100
cq45 q45 0 {15f*cspread+15f}
cp45 p45 0 {15f*cspread+15f}
vinp45 srcp45 0 pwl(0 {cm-full} 812.5p {cm-full} 832.5p {cm+full} 1312.5p {cm+full} 1332.5p {cm-full}
+ 1812.5p {cm-full} 1832.5p {cm})
vinn45 srcn45 0 pwl(0 {cm+full} 812.5p {cm+full} 832.5p {cm-full} 1312.5p {cm-full} 1332.5p {cm+full}
+ 1812.5p {cm+full} 1832.5p {cm})
rsp45 srcp45 inp45 300
rsn45 srcn45 inn45 300
cinp45 inp45 0 {8f*wire*cspread}
cinn45 inn45 0 {8f*wire*cspread}
xdut45 inp45 inn45 outp45 outn45 p45 q45 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_a45 gate_b45 vdd vss track_hold
xtwin45 inp45 inn45 twinp45 twinn45 q45 p45 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_b45 gate_a45 vdd vss track_hold
coutp45 outp45 0 {5f*wire*cspread+4.5f}
coutn45 outn45 0 {5f*wire*cspread+4.5f}
ctwinp45 twinp45 0 {5f*wire*cspread+4.5f}
ctwinn45 twinn45 0 {5f*wire*cspread+4.5f}

* 50 % duty, the sampling edge of ckb at 175 ps in every copy
vq q_src 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
vp p_src 0 pulse({vdd} 0 175p 20p 20p 105p 250p)
rq q_src q 100
rp p_src p 100
cq q 0 {15f*cspread+15f}
cp p 0 {15f*cspread+15f}
vinp srcp 0 pwl(0 {cm-full} 800p {cm-full} 820p {cm+full} 1300p {cm+full} 1320p {cm-full}
+ 1800p {cm-full} 1820p {cm})
vinn srcn 0 pwl(0 {cm+full} 800p {cm+full} 820p {cm-full} 1300p {cm-full} 1320p {cm+full}
+ 1800p {cm+full} 1820p {cm})
rsp srcp inp 300
rsn srcn inn 300
cinp inp 0 {8f*wire*cspread}
cinn inn 0 {8f*wire*cspread}
xdut inp inn outp outn p q vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_a gate_b vdd vss track_hold
xtwin inp inn twinp twinn q p vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_b gate_a vdd vss track_hold
coutp outp 0 {5f*wire*cspread+4.5f}
coutn outn 0 {5f*wire*cspread+4.5f}
ctwinp twinp 0 {5f*wire*cspread+4.5f}
ctwinn twinn 0 {5f*wire*cspread+4.5f}

* 55 % duty, the sampling edge of ckb at 175 ps in every copy
vq55 q55_src 0 pulse({vdd} 0 37.5p 20p 20p 117.5p 250p)
vp55 p55_src 0 pulse({vdd} 0 162.5p 20p 20p 117.5p 250p)
rq55 q55_src q55 100
rp55 p55_src p55 100
cq55 q55 0 {15f*cspread+15f}
cp55 p55 0 {15f*cspread+15f}
vinp55 srcp55 0 pwl(0 {cm-full} 787.5p {cm-full} 807.5p {cm+full} 1287.5p {cm+full} 1307.5p {cm-full}
+ 1787.5p {cm-full} 1807.5p {cm})
vinn55 srcn55 0 pwl(0 {cm+full} 787.5p {cm+full} 807.5p {cm-full} 1287.5p {cm-full} 1307.5p {cm+full}
+ 1787.5p {cm+full} 1807.5p {cm})
rsp55 srcp55 inp55 300
rsn55 srcn55 inn55 300
cinp55 inp55 0 {8f*wire*cspread}
cinn55 inn55 0 {8f*wire*cspread}
xdut55 inp55 inn55 outp55 outn55 p55 q55 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_a55 gate_b55 vdd vss track_hold
xtwin55 inp55 inn55 twinp55 twinn55 q55 p55 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_b55 gate_a55 vdd vss track_hold
coutp55 outp55 0 {5f*wire*cspread+4.5f}
coutn55 outn55 0 {5f*wire*cspread+4.5f}
ctwinp55 twinp55 0 {5f*wire*cspread+4.5f}
ctwinn55 twinn55 0 {5f*wire*cspread+4.5f}

* 10 Gohm on every node: with both switches open the hold nodes have no DC path, and at -40 C
* the operating point did not converge with 1 Tohm. The hold nodes droop about 0.1 uV a hold
.options rshunt=1e10

.control
* switch mismatch of 40 mV across the pair, about three sigma of the difference
alter @n.xdut45.nsw_p[delvtrand]=0.02
alter @n.xdut45.nsw_n[delvtrand]=-0.02
alter @n.xdut.nsw_p[delvtrand]=0.02
alter @n.xdut.nsw_n[delvtrand]=-0.02
alter @n.xdut55.nsw_p[delvtrand]=0.02
alter @n.xdut55.nsw_n[delvtrand]=-0.02
tran 0.5p 2300p

* held values 45 ps into each hold, settling against the next, settled sample of the same
* level so that the pedestal drops out
let vout45 = v(outp45)-v(outn45)
meas tran hold345 find vout45 at=990p
meas tran hold445 find vout45 at=1240p
meas tran hold545 find vout45 at=1490p
meas tran hold645 find vout45 at=1740p
meas tran hold845 find vout45 at=2240p
let vin45 = v(srcp45)-v(srcn45)
meas tran level45 find vin45 at=1240p
let error_plus = abs(hold345-hold445)
let error_minus = abs(hold545-hold645)
let settle45 = 500*(error_plus+error_minus+abs(error_plus-error_minus))
let ped_plus = abs(hold445-level45)
let ped_minus = abs(hold645+level45)
let ped_zero = abs(hold845)
let ped_side = (ped_plus+ped_minus+abs(ped_plus-ped_minus))/2
let pedestal45 = 500*(ped_side+ped_zero+abs(ped_side-ped_zero))
meas tran open_a45 when v(gate_a45)=0.3 fall=4
meas tran close_b45 when v(gate_b45)=0.3 rise=4
meas tran open_b45 when v(gate_b45)=0.3 fall=4
meas tran close_a45 when v(gate_a45)=0.3 rise=5
let break_ab = close_b45-open_a45
let break_ba = close_a45-open_b45
let break45 = 1e12*(break_ab+break_ba-abs(break_ab-break_ba))/2
let vout = v(outp)-v(outn)
meas tran hold3 find vout at=990p
meas tran hold4 find vout at=1240p
meas tran hold5 find vout at=1490p
meas tran hold6 find vout at=1740p
meas tran hold8 find vout at=2240p
let vin = v(srcp)-v(srcn)
meas tran level find vin at=1240p
let error_plus = abs(hold3-hold4)
let error_minus = abs(hold5-hold6)
let settle = 500*(error_plus+error_minus+abs(error_plus-error_minus))
let ped_plus = abs(hold4-level)
let ped_minus = abs(hold6+level)
let ped_zero = abs(hold8)
let ped_side = (ped_plus+ped_minus+abs(ped_plus-ped_minus))/2
let pedestal = 500*(ped_side+ped_zero+abs(ped_side-ped_zero))
meas tran open_a when v(gate_a)=0.3 fall=4
meas tran close_b when v(gate_b)=0.3 rise=4
meas tran open_b when v(gate_b)=0.3 fall=4
meas tran close_a when v(gate_a)=0.3 rise=5
let break_ab = close_b-open_a
let break_ba = close_a-open_b
let break = 1e12*(break_ab+break_ba-abs(break_ab-break_ba))/2
let vout55 = v(outp55)-v(outn55)
meas tran hold355 find vout55 at=990p
meas tran hold455 find vout55 at=1240p
meas tran hold555 find vout55 at=1490p
meas tran hold655 find vout55 at=1740p
meas tran hold855 find vout55 at=2240p
let vin55 = v(srcp55)-v(srcn55)
meas tran level55 find vin55 at=1240p
let error_plus = abs(hold355-hold455)
let error_minus = abs(hold555-hold655)
let settle55 = 500*(error_plus+error_minus+abs(error_plus-error_minus))
let ped_plus = abs(hold455-level55)
let ped_minus = abs(hold655+level55)
let ped_zero = abs(hold855)
let ped_side = (ped_plus+ped_minus+abs(ped_plus-ped_minus))/2
let pedestal55 = 500*(ped_side+ped_zero+abs(ped_side-ped_zero))
meas tran open_a55 when v(gate_a55)=0.3 fall=4
meas tran close_b55 when v(gate_b55)=0.3 rise=4
meas tran open_b55 when v(gate_b55)=0.3 fall=4
meas tran close_a55 when v(gate_a55)=0.3 rise=5
let break_ab = close_b55-open_a55
let break_ba = close_a55-open_b55
let break55 = 1e12*(break_ab+break_ba-abs(break_ab-break_ba))/2

* tracking time constant at 50 %
meas tran early find vout at=850p
meas tran late find vout at=890p
let tau_ps = 40/ln((level-early)/(level-late))

* break before make in both directions: a switch must fall below 0.3 V before the other rises
* past it (0.3 V is about where a switch at the bottom of the input range conducts)
let settle_error_mv = settle
let settle_error_duty45_mv = settle45
let settle_error_duty55_mv = settle55
let pedestal_mv = (pedestal+pedestal45+abs(pedestal-pedestal45))/2
let pedestal_mv = (pedestal_mv+pedestal55+abs(pedestal_mv-pedestal55))/2
let break_ps = break
let break_duty45_ps = break45
let break_duty55_ps = break55
print settle_error_mv settle_error_duty45_mv settle_error_duty55_mv tau_ps
print pedestal pedestal45 pedestal55 pedestal_mv
print break_ps break_duty45_ps break_duty55_ps

* both switch gates at the operating point, with both rails high
let start_a = v(gate_a)[0]
let start_b = v(gate_b)[0]
let start_gate_mv = 1000*(start_a+start_b+abs(start_a-start_b))/2
print start_gate_mv
echo track_hold bench complete
.endc
.end
