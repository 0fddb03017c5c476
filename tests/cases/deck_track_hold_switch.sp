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
.subckt ref_ladder refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11
+ refp12 refp13 refp14 refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10
+ refn11 refn12 refn13 refn14 vdd vss
rtop vdd refp14 51k
rs13 refp14 refp13 1k
rs12 refp13 refp12 1k
rs11 refp12 refp11 1k
rs10 refp11 refp10 1k
rs9 refp10 refp9 1k
rs8 refp9 refp8 1k
rs7 refp8 refp7 1k
rs6 refp7 refp6 1k
rs5 refp6 refp5 1k
rs4 refp5 refp4 1k
rs3 refp4 refp3 1k
rs2 refp3 refp2 1k
rs1 refp2 refp1 1k
rs0 refp1 refp0 1k
rbottom refp0 vss 5k
vstrap0 refp14 refn0 0
vstrap1 refp13 refn1 0
vstrap2 refp12 refn2 0
vstrap3 refp11 refn3 0
vstrap4 refp10 refn4 0
vstrap5 refp9 refn5 0
vstrap6 refp8 refn6 0
vstrap7 refp7 refn7 0
vstrap8 refp6 refn8 0
vstrap9 refp5 refn9 0
vstrap10 refp4 refn10 0
vstrap11 refp3 refn11 0
vstrap12 refp2 refn12 0
vstrap13 refp1 refn13 0
vstrap14 refp0 refn14 0
.ends
