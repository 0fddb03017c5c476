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

* divider of 1/5 with a zero at 20k x {shelf} and a pole at 4k x {shelf}, then {transconductance}
* into 200 ohm and {load} beside the wire and sampler inputs
.subckt ctle inp inn outp outn ibias en vdd vss
rseries_p inp gp 20k
cseries_p inp gp {shelf}
rshunt_p gp vss 5k
rseries_n inn gn 20k
cseries_n inn gn {shelf}
rshunt_n gn vss 5k
gstage_p outp vss gp vss {transconductance}
gstage_n outn vss gn vss {transconductance}
rload_p outp vss 200
rload_n outn vss 200
cload_p outp vss {load}
cload_n outn vss {load}
rbias vdd ibias 20k
.ends

.subckt track_hold inp inn outp outn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ gate lock vdd vss
cin_p inp vss 2f
cin_n inn vss 2f
rhold_p outp vss 1meg
rhold_n outn vss 1meg
.ends
