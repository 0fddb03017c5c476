.subckt rx_termination padp padn vcm vdd vss

* line termination
rterm_p padp vcm {50*rspread}
rterm_n padn vcm {50*rspread}

* die capacitance at each pad
cpad_p padp vss {130f*cspread}
cpad_n padn vss {130f*cspread}

* centre tap at 0.164 vdd, decoupled below 20 MHz
rcm_top vdd vcm {25.5k*rspread}
rcm_bottom vcm vss {5k*rspread}
ccm vcm vss {2p*cspread}

.ends rx_termination
