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

* the T/H drives nothing, so the hold nodes stay at 0 V
.subckt track_hold inp inn outp outn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ gate lock vdd vss
Nsw_p vss vss vss vss nmos_lvt l=20n nfin=1
Nsw_n vss vss vss vss nmos_lvt l=20n nfin=1
.ends
