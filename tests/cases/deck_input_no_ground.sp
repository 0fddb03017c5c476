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

.subckt track_hold inp inn outp outn ck ckb cal vdd vss
rhold_p outp vss 1meg
rhold_n outn vss 1meg
.ends
