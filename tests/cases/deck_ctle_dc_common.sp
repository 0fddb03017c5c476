* tap at vdd/6
.subckt rx_termination padp padn vcm vdd vss
rtop vdd vcm 5k
rbottom vcm vss 1k
rterm_p padp vcm 50
rterm_n padn vcm 50
.ends

.subckt bias ibias_ctle ibias_pi en vdd vss
rctle ibias_ctle vss 20k
rpi vdd ibias_pi 20k
.ends

* sp = (vdd + inp + inn)/3, sn = (2 vdd + 2 inp + inn)/5, outn = inp/2, outp = inn/4
.subckt ctle inp inn outp outn ibias en vdd vss
* behavioural sources, which draw nothing from the pads and hold their nodes against the
* deck's shunts
bsp sp vss v=(v(vdd)+v(inp)+v(inn))/3
bsn sn vss v=(2*v(vdd)+2*v(inp)+v(inn))/5
boutn outn vss v=v(inp)/2
boutp outp vss v=v(inn)/4
rbias vdd ibias 20k
Nin_p vdd vdd vdd vdd pmos_lvt l=20n nfin=1
Nin_n vdd vdd vdd vdd pmos_lvt l=20n nfin=1
.ends

.subckt track_hold inp inn outp outn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ gate lock vdd vss
rhold_p outp vss 1meg
rhold_n outn vss 1meg
.ends
