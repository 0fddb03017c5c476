track_hold in calibration with live data at the input, hold nodes against tap pairs 0, 7 and 14

.param wire=2
.param cm=0.12 full=0.075

* supply and calibration on
vdd vdd 0 {vdd}
vss vss 0 0
vcal cal 0 {vdd}

* in each copy a 4 GHz clock with 20 ps edges through the driver resistance; each rail also
* clocks 15 comparators (about 1 fF each)
* 125 ps bits of a PRBS7 stretch through the equaliser's output resistance and wire, each edge
* ending 10 ps before a measurement
* the other sub-ADC runs out of cal on the same ladder and shows that the data reaches the hold
* nodes

* tap pair 0
vckc0 ck_srcc0 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
vckbc0 ckb_srcc0 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
rckc0 ck_srcc0 ckc0 100
rckbc0 ckb_srcc0 ckbc0 100
cckc0 ckc0 0 {15f*cspread+15f}
cckbc0 ckbc0 0 {15f*cspread+15f}
vinpc0 srcpc0 0 pwl(0 {cm+full} 180p {cm+full} 200p {cm-full} 805p {cm-full} 825p {cm+full}
+ 1055p {cm+full} 1075p {cm-full} 1555p {cm-full} 1575p {cm+full} 1680p {cm+full}
+ 1700p {cm-full} 1805p {cm-full} 1825p {cm+full} 1930p {cm+full} 1950p {cm-full}
+ 2305p {cm-full} 2325p {cm+full} 2805p {cm+full} 2825p {cm-full} 3055p {cm-full}
+ 3075p {cm+full} 3180p {cm+full} 3200p {cm-full} 3555p {cm-full} 3575p {cm+full}
+ 3680p {cm+full} 3700p {cm-full} 3805p {cm-full} 3825p {cm+full} 4055p {cm+full}
+ 4075p {cm-full} 4305p {cm-full} 4325p {cm+full} 4680p {cm+full} 4700p {cm-full}
+ 4805p {cm-full} 4825p {cm+full} 4930p {cm+full} 4950p {cm-full})
vinnc0 srcnc0 0 pwl(0 {cm-full} 180p {cm-full} 200p {cm+full} 805p {cm+full} 825p {cm-full}
+ 1055p {cm-full} 1075p {cm+full} 1555p {cm+full} 1575p {cm-full} 1680p {cm-full}
+ 1700p {cm+full} 1805p {cm+full} 1825p {cm-full} 1930p {cm-full} 1950p {cm+full}
+ 2305p {cm+full} 2325p {cm-full} 2805p {cm-full} 2825p {cm+full} 3055p {cm+full}
+ 3075p {cm-full} 3180p {cm-full} 3200p {cm+full} 3555p {cm+full} 3575p {cm-full}
+ 3680p {cm-full} 3700p {cm+full} 3805p {cm+full} 3825p {cm-full} 4055p {cm-full}
+ 4075p {cm+full} 4305p {cm+full} 4325p {cm-full} 4680p {cm-full} 4700p {cm+full}
+ 4805p {cm+full} 4825p {cm-full} 4930p {cm-full} 4950p {cm+full})
rspc0 srcpc0 inpc0 300
rsnc0 srcnc0 innc0 300
cinpc0 inpc0 0 {8f*wire*cspread}
cinnc0 innc0 0 {8f*wire*cspread}
xladc0 refp0c0 refp1c0 refp2c0 refp3c0 refp4c0 refp5c0 refp6c0 refp7c0 refp8c0 refp9c0 refp10c0 refp11c0 refp12c0 refp13c0 refp14c0
+ refn0c0 refn1c0 refn2c0 refn3c0 refn4c0 refn5c0 refn6c0 refn7c0 refn8c0 refn9c0 refn10c0 refn11c0 refn12c0 refn13c0 refn14c0
+ vdd vss ref_ladder
xdutc0 inpc0 innc0 outpc0 outnc0 ckc0 ckbc0 cal
+ cal vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ refp0c0 refp1c0 refp2c0 refp3c0 refp4c0 refp5c0 refp6c0 refp7c0 refp8c0 refp9c0 refp10c0 refp11c0 refp12c0 refp13c0 refp14c0
+ refn0c0 refn1c0 refn2c0 refn3c0 refn4c0 refn5c0 refn6c0 refn7c0 refn8c0 refn9c0 refn10c0 refn11c0 refn12c0 refn13c0 refn14c0
+ gate_ac0 gate_bc0 vdd vss track_hold
xtwinc0 inpc0 innc0 twinpc0 twinnc0 ckbc0 ckc0 vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ refp0c0 refp1c0 refp2c0 refp3c0 refp4c0 refp5c0 refp6c0 refp7c0 refp8c0 refp9c0 refp10c0 refp11c0 refp12c0 refp13c0 refp14c0
+ refn0c0 refn1c0 refn2c0 refn3c0 refn4c0 refn5c0 refn6c0 refn7c0 refn8c0 refn9c0 refn10c0 refn11c0 refn12c0 refn13c0 refn14c0
+ gate_bc0 gate_ac0 vdd vss track_hold
coutpc0 outpc0 0 {5f*wire*cspread+4.5f}
coutnc0 outnc0 0 {5f*wire*cspread+4.5f}
ctwinpc0 twinpc0 0 {5f*wire*cspread+4.5f}
ctwinnc0 twinnc0 0 {5f*wire*cspread+4.5f}

* tap pair 7
vckc7 ck_srcc7 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
vckbc7 ckb_srcc7 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
rckc7 ck_srcc7 ckc7 100
rckbc7 ckb_srcc7 ckbc7 100
cckc7 ckc7 0 {15f*cspread+15f}
cckbc7 ckbc7 0 {15f*cspread+15f}
vinpc7 srcpc7 0 pwl(0 {cm+full} 180p {cm+full} 200p {cm-full} 805p {cm-full} 825p {cm+full}
+ 1055p {cm+full} 1075p {cm-full} 1555p {cm-full} 1575p {cm+full} 1680p {cm+full}
+ 1700p {cm-full} 1805p {cm-full} 1825p {cm+full} 1930p {cm+full} 1950p {cm-full}
+ 2305p {cm-full} 2325p {cm+full} 2805p {cm+full} 2825p {cm-full} 3055p {cm-full}
+ 3075p {cm+full} 3180p {cm+full} 3200p {cm-full} 3555p {cm-full} 3575p {cm+full}
+ 3680p {cm+full} 3700p {cm-full} 3805p {cm-full} 3825p {cm+full} 4055p {cm+full}
+ 4075p {cm-full} 4305p {cm-full} 4325p {cm+full} 4680p {cm+full} 4700p {cm-full}
+ 4805p {cm-full} 4825p {cm+full} 4930p {cm+full} 4950p {cm-full})
vinnc7 srcnc7 0 pwl(0 {cm-full} 180p {cm-full} 200p {cm+full} 805p {cm+full} 825p {cm-full}
+ 1055p {cm-full} 1075p {cm+full} 1555p {cm+full} 1575p {cm-full} 1680p {cm-full}
+ 1700p {cm+full} 1805p {cm+full} 1825p {cm-full} 1930p {cm-full} 1950p {cm+full}
+ 2305p {cm+full} 2325p {cm-full} 2805p {cm-full} 2825p {cm+full} 3055p {cm+full}
+ 3075p {cm-full} 3180p {cm-full} 3200p {cm+full} 3555p {cm+full} 3575p {cm-full}
+ 3680p {cm-full} 3700p {cm+full} 3805p {cm+full} 3825p {cm-full} 4055p {cm-full}
+ 4075p {cm+full} 4305p {cm+full} 4325p {cm-full} 4680p {cm-full} 4700p {cm+full}
+ 4805p {cm+full} 4825p {cm-full} 4930p {cm-full} 4950p {cm+full})
rspc7 srcpc7 inpc7 300
rsnc7 srcnc7 innc7 300
cinpc7 inpc7 0 {8f*wire*cspread}
cinnc7 innc7 0 {8f*wire*cspread}
xladc7 refp0c7 refp1c7 refp2c7 refp3c7 refp4c7 refp5c7 refp6c7 refp7c7 refp8c7 refp9c7 refp10c7 refp11c7 refp12c7 refp13c7 refp14c7
+ refn0c7 refn1c7 refn2c7 refn3c7 refn4c7 refn5c7 refn6c7 refn7c7 refn8c7 refn9c7 refn10c7 refn11c7 refn12c7 refn13c7 refn14c7
+ vdd vss ref_ladder
xdutc7 inpc7 innc7 outpc7 outnc7 ckc7 ckbc7 cal
+ vss vss vss vss vss vss vss cal
+ vss vss vss vss vss vss vss
+ refp0c7 refp1c7 refp2c7 refp3c7 refp4c7 refp5c7 refp6c7 refp7c7 refp8c7 refp9c7 refp10c7 refp11c7 refp12c7 refp13c7 refp14c7
+ refn0c7 refn1c7 refn2c7 refn3c7 refn4c7 refn5c7 refn6c7 refn7c7 refn8c7 refn9c7 refn10c7 refn11c7 refn12c7 refn13c7 refn14c7
+ gate_ac7 gate_bc7 vdd vss track_hold
xtwinc7 inpc7 innc7 twinpc7 twinnc7 ckbc7 ckc7 vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ refp0c7 refp1c7 refp2c7 refp3c7 refp4c7 refp5c7 refp6c7 refp7c7 refp8c7 refp9c7 refp10c7 refp11c7 refp12c7 refp13c7 refp14c7
+ refn0c7 refn1c7 refn2c7 refn3c7 refn4c7 refn5c7 refn6c7 refn7c7 refn8c7 refn9c7 refn10c7 refn11c7 refn12c7 refn13c7 refn14c7
+ gate_bc7 gate_ac7 vdd vss track_hold
coutpc7 outpc7 0 {5f*wire*cspread+4.5f}
coutnc7 outnc7 0 {5f*wire*cspread+4.5f}
ctwinpc7 twinpc7 0 {5f*wire*cspread+4.5f}
ctwinnc7 twinnc7 0 {5f*wire*cspread+4.5f}

* tap pair 14
vckc14 ck_srcc14 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
vckbc14 ckb_srcc14 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
rckc14 ck_srcc14 ckc14 100
rckbc14 ckb_srcc14 ckbc14 100
cckc14 ckc14 0 {15f*cspread+15f}
cckbc14 ckbc14 0 {15f*cspread+15f}
vinpc14 srcpc14 0 pwl(0 {cm+full} 180p {cm+full} 200p {cm-full} 805p {cm-full} 825p {cm+full}
+ 1055p {cm+full} 1075p {cm-full} 1555p {cm-full} 1575p {cm+full} 1680p {cm+full}
+ 1700p {cm-full} 1805p {cm-full} 1825p {cm+full} 1930p {cm+full} 1950p {cm-full}
+ 2305p {cm-full} 2325p {cm+full} 2805p {cm+full} 2825p {cm-full} 3055p {cm-full}
+ 3075p {cm+full} 3180p {cm+full} 3200p {cm-full} 3555p {cm-full} 3575p {cm+full}
+ 3680p {cm+full} 3700p {cm-full} 3805p {cm-full} 3825p {cm+full} 4055p {cm+full}
+ 4075p {cm-full} 4305p {cm-full} 4325p {cm+full} 4680p {cm+full} 4700p {cm-full}
+ 4805p {cm-full} 4825p {cm+full} 4930p {cm+full} 4950p {cm-full})
vinnc14 srcnc14 0 pwl(0 {cm-full} 180p {cm-full} 200p {cm+full} 805p {cm+full} 825p {cm-full}
+ 1055p {cm-full} 1075p {cm+full} 1555p {cm+full} 1575p {cm-full} 1680p {cm-full}
+ 1700p {cm+full} 1805p {cm+full} 1825p {cm-full} 1930p {cm-full} 1950p {cm+full}
+ 2305p {cm+full} 2325p {cm-full} 2805p {cm-full} 2825p {cm+full} 3055p {cm+full}
+ 3075p {cm-full} 3180p {cm-full} 3200p {cm+full} 3555p {cm+full} 3575p {cm-full}
+ 3680p {cm-full} 3700p {cm+full} 3805p {cm+full} 3825p {cm-full} 4055p {cm-full}
+ 4075p {cm+full} 4305p {cm+full} 4325p {cm-full} 4680p {cm-full} 4700p {cm+full}
+ 4805p {cm+full} 4825p {cm-full} 4930p {cm-full} 4950p {cm+full})
rspc14 srcpc14 inpc14 300
rsnc14 srcnc14 innc14 300
cinpc14 inpc14 0 {8f*wire*cspread}
cinnc14 innc14 0 {8f*wire*cspread}
xladc14 refp0c14 refp1c14 refp2c14 refp3c14 refp4c14 refp5c14 refp6c14 refp7c14 refp8c14 refp9c14 refp10c14 refp11c14 refp12c14 refp13c14 refp14c14
+ refn0c14 refn1c14 refn2c14 refn3c14 refn4c14 refn5c14 refn6c14 refn7c14 refn8c14 refn9c14 refn10c14 refn11c14 refn12c14 refn13c14 refn14c14
+ vdd vss ref_ladder
xdutc14 inpc14 innc14 outpc14 outnc14 ckc14 ckbc14 cal
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss cal
+ refp0c14 refp1c14 refp2c14 refp3c14 refp4c14 refp5c14 refp6c14 refp7c14 refp8c14 refp9c14 refp10c14 refp11c14 refp12c14 refp13c14 refp14c14
+ refn0c14 refn1c14 refn2c14 refn3c14 refn4c14 refn5c14 refn6c14 refn7c14 refn8c14 refn9c14 refn10c14 refn11c14 refn12c14 refn13c14 refn14c14
+ gate_ac14 gate_bc14 vdd vss track_hold
xtwinc14 inpc14 innc14 twinpc14 twinnc14 ckbc14 ckc14 vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ refp0c14 refp1c14 refp2c14 refp3c14 refp4c14 refp5c14 refp6c14 refp7c14 refp8c14 refp9c14 refp10c14 refp11c14 refp12c14 refp13c14 refp14c14
+ refn0c14 refn1c14 refn2c14 refn3c14 refn4c14 refn5c14 refn6c14 refn7c14 refn8c14 refn9c14 refn10c14 refn11c14 refn12c14 refn13c14 refn14c14
+ gate_bc14 gate_ac14 vdd vss track_hold
coutpc14 outpc14 0 {5f*wire*cspread+4.5f}
coutnc14 outnc14 0 {5f*wire*cspread+4.5f}
ctwinpc14 twinpc14 0 {5f*wire*cspread+4.5f}
ctwinnc14 twinnc14 0 {5f*wire*cspread+4.5f}

* 10 Gohm on every node, 70 pA at most: at -40 C gmin and source stepping failed with the hold
* nodes and the cal bus held only by off switches, and the transient fallback that took over
* left the bias loop short of settled (Design failures: operating point of the front-end deck benches)
.options rshunt=1e10

.control
* switch mismatch of 40 mV across the pair, about three sigma of the difference
alter @n.xdutc0.nsw_p[delvtrand]=0.02
alter @n.xdutc0.nsw_n[delvtrand]=-0.02
alter @n.xdutc7.nsw_p[delvtrand]=0.02
alter @n.xdutc7.nsw_n[delvtrand]=-0.02
alter @n.xdutc14.nsw_p[delvtrand]=0.02
alter @n.xdutc14.nsw_n[delvtrand]=-0.02
tran 0.5p 5000p

* hold-node difference against tap pair k 25 ps after each rising edge of ckb
let worst = 0
let error0 = v(outpc0)-v(outnc0)-v(refp0c0)+v(refn0c0)
let worst0 = 0
meas tran e0_1 find error0 at=460p
let worst0 = (worst0+abs(e0_1)+abs(worst0-abs(e0_1)))/2
meas tran e0_2 find error0 at=710p
let worst0 = (worst0+abs(e0_2)+abs(worst0-abs(e0_2)))/2
meas tran e0_3 find error0 at=960p
let worst0 = (worst0+abs(e0_3)+abs(worst0-abs(e0_3)))/2
meas tran e0_4 find error0 at=1210p
let worst0 = (worst0+abs(e0_4)+abs(worst0-abs(e0_4)))/2
meas tran e0_5 find error0 at=1460p
let worst0 = (worst0+abs(e0_5)+abs(worst0-abs(e0_5)))/2
meas tran e0_6 find error0 at=1710p
let worst0 = (worst0+abs(e0_6)+abs(worst0-abs(e0_6)))/2
meas tran e0_7 find error0 at=1960p
let worst0 = (worst0+abs(e0_7)+abs(worst0-abs(e0_7)))/2
meas tran e0_8 find error0 at=2210p
let worst0 = (worst0+abs(e0_8)+abs(worst0-abs(e0_8)))/2
meas tran e0_9 find error0 at=2460p
let worst0 = (worst0+abs(e0_9)+abs(worst0-abs(e0_9)))/2
meas tran e0_10 find error0 at=2710p
let worst0 = (worst0+abs(e0_10)+abs(worst0-abs(e0_10)))/2
meas tran e0_11 find error0 at=2960p
let worst0 = (worst0+abs(e0_11)+abs(worst0-abs(e0_11)))/2
meas tran e0_12 find error0 at=3210p
let worst0 = (worst0+abs(e0_12)+abs(worst0-abs(e0_12)))/2
meas tran e0_13 find error0 at=3460p
let worst0 = (worst0+abs(e0_13)+abs(worst0-abs(e0_13)))/2
meas tran e0_14 find error0 at=3710p
let worst0 = (worst0+abs(e0_14)+abs(worst0-abs(e0_14)))/2
meas tran e0_15 find error0 at=3960p
let worst0 = (worst0+abs(e0_15)+abs(worst0-abs(e0_15)))/2
meas tran e0_16 find error0 at=4210p
let worst0 = (worst0+abs(e0_16)+abs(worst0-abs(e0_16)))/2
meas tran e0_17 find error0 at=4460p
let worst0 = (worst0+abs(e0_17)+abs(worst0-abs(e0_17)))/2
meas tran e0_18 find error0 at=4710p
let worst0 = (worst0+abs(e0_18)+abs(worst0-abs(e0_18)))/2
meas tran e0_19 find error0 at=4960p
let worst0 = (worst0+abs(e0_19)+abs(worst0-abs(e0_19)))/2
let worst = (worst+worst0+abs(worst-worst0))/2
let error7 = v(outpc7)-v(outnc7)-v(refp7c7)+v(refn7c7)
let worst7 = 0
meas tran e7_1 find error7 at=460p
let worst7 = (worst7+abs(e7_1)+abs(worst7-abs(e7_1)))/2
meas tran e7_2 find error7 at=710p
let worst7 = (worst7+abs(e7_2)+abs(worst7-abs(e7_2)))/2
meas tran e7_3 find error7 at=960p
let worst7 = (worst7+abs(e7_3)+abs(worst7-abs(e7_3)))/2
meas tran e7_4 find error7 at=1210p
let worst7 = (worst7+abs(e7_4)+abs(worst7-abs(e7_4)))/2
meas tran e7_5 find error7 at=1460p
let worst7 = (worst7+abs(e7_5)+abs(worst7-abs(e7_5)))/2
meas tran e7_6 find error7 at=1710p
let worst7 = (worst7+abs(e7_6)+abs(worst7-abs(e7_6)))/2
meas tran e7_7 find error7 at=1960p
let worst7 = (worst7+abs(e7_7)+abs(worst7-abs(e7_7)))/2
meas tran e7_8 find error7 at=2210p
let worst7 = (worst7+abs(e7_8)+abs(worst7-abs(e7_8)))/2
meas tran e7_9 find error7 at=2460p
let worst7 = (worst7+abs(e7_9)+abs(worst7-abs(e7_9)))/2
meas tran e7_10 find error7 at=2710p
let worst7 = (worst7+abs(e7_10)+abs(worst7-abs(e7_10)))/2
meas tran e7_11 find error7 at=2960p
let worst7 = (worst7+abs(e7_11)+abs(worst7-abs(e7_11)))/2
meas tran e7_12 find error7 at=3210p
let worst7 = (worst7+abs(e7_12)+abs(worst7-abs(e7_12)))/2
meas tran e7_13 find error7 at=3460p
let worst7 = (worst7+abs(e7_13)+abs(worst7-abs(e7_13)))/2
meas tran e7_14 find error7 at=3710p
let worst7 = (worst7+abs(e7_14)+abs(worst7-abs(e7_14)))/2
meas tran e7_15 find error7 at=3960p
let worst7 = (worst7+abs(e7_15)+abs(worst7-abs(e7_15)))/2
meas tran e7_16 find error7 at=4210p
let worst7 = (worst7+abs(e7_16)+abs(worst7-abs(e7_16)))/2
meas tran e7_17 find error7 at=4460p
let worst7 = (worst7+abs(e7_17)+abs(worst7-abs(e7_17)))/2
meas tran e7_18 find error7 at=4710p
let worst7 = (worst7+abs(e7_18)+abs(worst7-abs(e7_18)))/2
meas tran e7_19 find error7 at=4960p
let worst7 = (worst7+abs(e7_19)+abs(worst7-abs(e7_19)))/2
let worst = (worst+worst7+abs(worst-worst7))/2
let error14 = v(outpc14)-v(outnc14)-v(refp14c14)+v(refn14c14)
let worst14 = 0
meas tran e14_1 find error14 at=460p
let worst14 = (worst14+abs(e14_1)+abs(worst14-abs(e14_1)))/2
meas tran e14_2 find error14 at=710p
let worst14 = (worst14+abs(e14_2)+abs(worst14-abs(e14_2)))/2
meas tran e14_3 find error14 at=960p
let worst14 = (worst14+abs(e14_3)+abs(worst14-abs(e14_3)))/2
meas tran e14_4 find error14 at=1210p
let worst14 = (worst14+abs(e14_4)+abs(worst14-abs(e14_4)))/2
meas tran e14_5 find error14 at=1460p
let worst14 = (worst14+abs(e14_5)+abs(worst14-abs(e14_5)))/2
meas tran e14_6 find error14 at=1710p
let worst14 = (worst14+abs(e14_6)+abs(worst14-abs(e14_6)))/2
meas tran e14_7 find error14 at=1960p
let worst14 = (worst14+abs(e14_7)+abs(worst14-abs(e14_7)))/2
meas tran e14_8 find error14 at=2210p
let worst14 = (worst14+abs(e14_8)+abs(worst14-abs(e14_8)))/2
meas tran e14_9 find error14 at=2460p
let worst14 = (worst14+abs(e14_9)+abs(worst14-abs(e14_9)))/2
meas tran e14_10 find error14 at=2710p
let worst14 = (worst14+abs(e14_10)+abs(worst14-abs(e14_10)))/2
meas tran e14_11 find error14 at=2960p
let worst14 = (worst14+abs(e14_11)+abs(worst14-abs(e14_11)))/2
meas tran e14_12 find error14 at=3210p
let worst14 = (worst14+abs(e14_12)+abs(worst14-abs(e14_12)))/2
meas tran e14_13 find error14 at=3460p
let worst14 = (worst14+abs(e14_13)+abs(worst14-abs(e14_13)))/2
meas tran e14_14 find error14 at=3710p
let worst14 = (worst14+abs(e14_14)+abs(worst14-abs(e14_14)))/2
meas tran e14_15 find error14 at=3960p
let worst14 = (worst14+abs(e14_15)+abs(worst14-abs(e14_15)))/2
meas tran e14_16 find error14 at=4210p
let worst14 = (worst14+abs(e14_16)+abs(worst14-abs(e14_16)))/2
meas tran e14_17 find error14 at=4460p
let worst14 = (worst14+abs(e14_17)+abs(worst14-abs(e14_17)))/2
meas tran e14_18 find error14 at=4710p
let worst14 = (worst14+abs(e14_18)+abs(worst14-abs(e14_18)))/2
meas tran e14_19 find error14 at=4960p
let worst14 = (worst14+abs(e14_19)+abs(worst14-abs(e14_19)))/2
let worst = (worst+worst14+abs(worst-worst14))/2
let residual_k0_mv = 1000*worst0
let residual_k7_mv = 1000*worst7
let residual_k14_mv = 1000*worst14
let residual_mv = 1000*worst

* no live data at the other sub-ADC voids the figure
let live = vecmax(abs(v(twinpc0)-v(twinnc0)))
let live = (live+vecmax(abs(v(twinpc7)-v(twinnc7)))-abs(live-vecmax(abs(v(twinpc7)-v(twinnc7)))))/2
let live = (live+vecmax(abs(v(twinpc14)-v(twinnc14)))-abs(live-vecmax(abs(v(twinpc14)-v(twinnc14)))))/2
if live < 0.1
  let residual_mv = 1000
end
meas tran hold_cm find v(outpc7) at=4960p
let live_mv = 1000*live
print residual_k0_mv residual_k7_mv residual_k14_mv residual_mv live_mv hold_cm
echo th_cal bench complete
.endc
.end
