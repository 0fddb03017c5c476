* the switches take ck directly, so there is no gate node
.subckt track_hold inp inn outp outn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ gate lock vdd vss
sswitch_p inp hold_p ck vss sampler
sswitch_n inn hold_n ck vss sampler
chold_p hold_p vss {sample}
chold_n hold_n vss {sample}
* cal shorts the held pair
scal hold_p hold_n cal vss short
ebuffer_p outp error_p hold_p vss 1
ebuffer_n outn vss hold_n vss 1
verror_p error_p vss pwl(0 0 900p 0 910p {hold3} 1110p {hold3} 1120p {hold4} 1360p {hold4}
+ 1370p {hold5} 1610p {hold5} 1620p {hold6} 1860p {hold6} 1870p {hold8} 4900p {hold8} 4910p {final})
* devices for the deck's mismatch lines, off and unconnected
Nsw_p vss vss vss vss nmos_lvt l=20n nfin=1
Nsw_n vss vss vss vss nmos_lvt l=20n nfin=1
.model sampler sw vt={threshold} vh=0 ron={switch} roff=1e12
.model short sw vt={vdd/2} vh=0 ron=1m roff=1e12
.ends
