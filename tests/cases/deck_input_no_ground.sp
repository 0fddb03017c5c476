* the ground port is left out of the termination
.subckt rx_termination padp padn vcm vdd
rterm_p padp vcm {termination}
rterm_n padn vcm {termination}
cpad_p padp 0 {pad}
cpad_n padn 0 {pad}
rtop vdd vcm 5k
rbottom vcm 0 1k
.ends

.subckt bias ibias_ctle ibias_pi en vdd vss
rctle ibias_ctle vss 20k
rpi vdd ibias_pi 20k
.ends

* inputs left open so that the ball sees the termination alone
.subckt ctle inp inn outp outn ibias en vdd vss
rout_p outp vss 200
rout_n outn vss 200
rbias vdd ibias 20k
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
