* each tap is a buffered copy of one string node behind {r} and 5 fF, and {r}*{late} after 400 ps;
* {perror} is added at refp and {nerror} at refn
.subckt tap_stage level refp refn timer vss r=1k perror=0 nerror=0
ebuffer drive vss level vss 1
rearly drive early {r}
searly early tap vss timer before
rlate drive late {r*late}
slate late tap timer vss after
ctap tap vss 5f
vperror refp tap {perror}
vnerror refn tap {nerror}
.model before sw vt=-0.5 vh=0 ron=1m roff=1e12
.model after sw vt=0.5 vh=0 ron=1m roff=1e12
.ends

* string of 14 x 1k at 10 uA with the bottom node at 50 mV, so s7 is 0.12 V
.subckt ref_ladder refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11
+ refp12 refp13 refp14 refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10
+ refn11 refn12 refn13 refn14 vdd vss
rtop vdd s14 51k
rs13 s14 s13 1k
rs12 s13 s12 1k
rs11 s12 s11 1k
rs10 s11 s10 1k
rs9 s10 s9 1k
rs8 s9 s8 1k
rs7 s8 s7 1k
rs6 s7 s6 1k
rs5 s6 s5 1k
rs4 s5 s4 1k
rs3 s4 s3 1k
rs2 s3 s2 1k
rs1 s2 s1 1k
rs0 s1 s0 1k
rbottom s0 vss 5k
vtimer timer vss pwl(0 0 400p 0 401p 1)

* refn_k is the tap of refp_(14-k)
xtap0 s0 refp0 refn14 timer vss tap_stage r={rlow}
xtap1 s1 refp1 refn13 timer vss tap_stage r={rlow}
xtap2 s2 refp2 refn12 timer vss tap_stage r={rlow}
xtap3 s3 refp3 refn11 timer vss tap_stage r={rlow} nerror={refn_error}
xtap4 s4 refp4 refn10 timer vss tap_stage r={rlow}
xtap5 s5 refp5 refn9 timer vss tap_stage r={rlow}
xtap6 s6 refp6 refn8 timer vss tap_stage r={rlow}
xtap7 s7 refp7 refn7 timer vss tap_stage r={rlow}
xtap8 s8 refp8 refn6 timer vss tap_stage r={rhigh}
xtap9 s9 refp9 refn5 timer vss tap_stage r={rhigh}
xtap10 s10 refp10 refn4 timer vss tap_stage r={rhigh}
xtap11 s11 refp11 refn3 timer vss tap_stage r={rhigh} perror={refp_error}
xtap12 s12 refp12 refn2 timer vss tap_stage r={rhigh}
xtap13 s13 refp13 refn1 timer vss tap_stage r={rhigh}
xtap14 s14 refp14 refn0 timer vss tap_stage r={rhigh}
.ends

* {switch} ohm switch onto {sample} while the gate (vdd - ckb - cal, through 1 ohm) is above
* {threshold} and lock below it; cal_sel k ties the held pair to tap pair k through {calr}, with {tapK} added at refp
* of k = 0, 7 and 14; buffered to the output, where a stepped source adds a known error to outp
* in each hold
.subckt track_hold inp inn outp outn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ gate lock vdd vss
bgate gate_src vss v={vdd}-v(ckb)-v(cal)
rgate gate_src gate 1
slock_p inp free_p vss lock unlock
sswitch_p free_p hold_p gate vss sampler
slock_n inn free_n vss lock unlock
sswitch_n free_n hold_n gate vss sampler
chold_p hold_p vss {sample}
chold_n hold_n vss {sample}
vtap0 tapp0 refp0 {tap0}
scal0_p hold_p tapp0 cal_sel0 vss select
scal0_n hold_n refn0 cal_sel0 vss select
vtap1 tapp1 refp1 0
scal1_p hold_p tapp1 cal_sel1 vss select
scal1_n hold_n refn1 cal_sel1 vss select
vtap2 tapp2 refp2 0
scal2_p hold_p tapp2 cal_sel2 vss select
scal2_n hold_n refn2 cal_sel2 vss select
vtap3 tapp3 refp3 0
scal3_p hold_p tapp3 cal_sel3 vss select
scal3_n hold_n refn3 cal_sel3 vss select
vtap4 tapp4 refp4 0
scal4_p hold_p tapp4 cal_sel4 vss select
scal4_n hold_n refn4 cal_sel4 vss select
vtap5 tapp5 refp5 0
scal5_p hold_p tapp5 cal_sel5 vss select
scal5_n hold_n refn5 cal_sel5 vss select
vtap6 tapp6 refp6 0
scal6_p hold_p tapp6 cal_sel6 vss select
scal6_n hold_n refn6 cal_sel6 vss select
vtap7 tapp7 refp7 {tap7}
scal7_p hold_p tapp7 cal_sel7 vss select
scal7_n hold_n refn7 cal_sel7 vss select
vtap8 tapp8 refp8 0
scal8_p hold_p tapp8 cal_sel8 vss select
scal8_n hold_n refn8 cal_sel8 vss select
vtap9 tapp9 refp9 0
scal9_p hold_p tapp9 cal_sel9 vss select
scal9_n hold_n refn9 cal_sel9 vss select
vtap10 tapp10 refp10 0
scal10_p hold_p tapp10 cal_sel10 vss select
scal10_n hold_n refn10 cal_sel10 vss select
vtap11 tapp11 refp11 0
scal11_p hold_p tapp11 cal_sel11 vss select
scal11_n hold_n refn11 cal_sel11 vss select
vtap12 tapp12 refp12 0
scal12_p hold_p tapp12 cal_sel12 vss select
scal12_n hold_n refn12 cal_sel12 vss select
vtap13 tapp13 refp13 0
scal13_p hold_p tapp13 cal_sel13 vss select
scal13_n hold_n refn13 cal_sel13 vss select
vtap14 tapp14 refp14 {tap14}
scal14_p hold_p tapp14 cal_sel14 vss select
scal14_n hold_n refn14 cal_sel14 vss select
ebuffer_p outp error_p hold_p vss 1
ebuffer_n outn vss hold_n vss 1
verror_p error_p vss pwl(0 0 900p 0 910p {hold3} 1110p {hold3} 1120p {hold4} 1360p {hold4}
+ 1370p {hold5} 1610p {hold5} 1620p {hold6} 1860p {hold6} 1870p {hold8} 4900p {hold8} 4910p {final})
* devices for the deck's mismatch lines, off and unconnected
Nsw_p vss vss vss vss nmos_lvt l=20n nfin=1
Nsw_n vss vss vss vss nmos_lvt l=20n nfin=1
.model sampler sw vt={threshold} vh=0 ron={switch} roff=1e12
.model unlock sw vt={-threshold} vh=0 ron=1m roff=1e12
.model select sw vt={vdd/2} vh=0 ron={calr} roff=1e12
.ends

* string of 14 x 1k at 10 uA with the bottom node at 50 mV, so refp7 is 0.12 V
