.subckt phase_interp_cell outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel selb ibias vss
* 8 fins against the 4 of the bias diode: 40 uA, saturated at 5 uA a fin with the 0.13 V that
* a single steering switch leaves it at ss_cold
Ntail tail ibias vss vss nmos_lvt l=20n nfin=8
* 4 fins: about 55 mV at 40 uA
Nsteer_a source_a selb tail vss nmos_lvt l=20n nfin=4
Nsteer_b source_b sel tail vss nmos_lvt l=20n nfin=4
* 2 fins a side: 10 uA a fin at balance, linear over 0.2 V differential
Npair_a_p outn phase_a_p source_a vss nmos_lvt l=20n nfin=2
Npair_a_n outp phase_a_n source_a vss nmos_lvt l=20n nfin=2
Npair_b_p outn phase_b_p source_b vss nmos_lvt l=20n nfin=2
Npair_b_n outp phase_b_n source_b vss nmos_lvt l=20n nfin=2
c_tail tail vss {0.15f*cspread}
c_source_a source_a vss {0.15f*cspread}
c_source_b source_b vss {0.15f*cspread}
.ends phase_interp_cell

.subckt phase_interp ckip ckin ckqp ckqn sign0 sign1 signb0 signb1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
+ outp outn ibias vdd vss

* input termination
rterm_ip ckip cm {50*rspread}
rterm_in ckin cm {50*rspread}
rterm_qp ckqp cm {50*rspread}
rterm_qn ckqn cm {50*rspread}
* common mode at 0.88 vdd, high enough to keep the cell tails saturated at ss_cold
rcm_top vdd cm {2.4k*rspread}
rcm_bottom cm vss {17.6k*rspread}
ccm cm vss {2p*cspread}
c_cm cm vss {0.15f*cspread}

* slew shaping
* 125 ps dominant pole, so the edge stays near 85 ps with the fast corner's R and C
rshape_ip ckip shape_ip {2.5k*rspread}
cshape_ip shape_ip vss {50f*cspread}
rshape_in ckin shape_in {2.5k*rspread}
cshape_in shape_in vss {50f*cspread}
rshape_qp ckqp shape_qp {2.5k*rspread}
cshape_qp shape_qp vss {50f*cspread}
rshape_qn ckqn shape_qn {2.5k*rspread}
cshape_qn shape_qn vss {50f*cspread}

* phase signs
* Phase a carries +i or -i and phase b +q or -q, picked by the registered signs (high is
* negative). A sign changes only at a quadrant boundary, where at most one cell is on that
* phase. The gates sit near 0.88 vdd, where only a pmos pass device conducts, and 4 fins keep it
* well below the 600 ohm of the second pole.
Npass_a_p_pos shape_ip sign0 pass_a_p vdd pmos_lvt l=20n nfin=4
Npass_a_p_neg shape_in signb0 pass_a_p vdd pmos_lvt l=20n nfin=4
rphase_a_p pass_a_p phase_a_p {600*rspread}
cphase_a_p phase_a_p vss {8f*cspread}
Npass_a_n_pos shape_in sign0 pass_a_n vdd pmos_lvt l=20n nfin=4
Npass_a_n_neg shape_ip signb0 pass_a_n vdd pmos_lvt l=20n nfin=4
rphase_a_n pass_a_n phase_a_n {600*rspread}
cphase_a_n phase_a_n vss {8f*cspread}
Npass_b_p_pos shape_qp sign1 pass_b_p vdd pmos_lvt l=20n nfin=4
Npass_b_p_neg shape_qn signb1 pass_b_p vdd pmos_lvt l=20n nfin=4
rphase_b_p pass_b_p phase_b_p {600*rspread}
cphase_b_p phase_b_p vss {8f*cspread}
Npass_b_n_pos shape_qn sign1 pass_b_n vdd pmos_lvt l=20n nfin=4
Npass_b_n_neg shape_qp signb1 pass_b_n vdd pmos_lvt l=20n nfin=4
rphase_b_n pass_b_n phase_b_n {600*rspread}
cphase_b_n phase_b_n vss {8f*cspread}
c_pass_a_p pass_a_p vss {0.15f*cspread}
c_pass_a_n pass_a_n vss {0.15f*cspread}
c_pass_b_p pass_b_p vss {0.15f*cspread}
c_pass_b_n pass_b_n vss {0.15f*cspread}

* cell bias
* 4 fins against 8 in every tail: 40 uA a cell from 20 uA
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4
cbias ibias vss {200f*cspread}

* loads
* 250 ohm: 0.32 V differential at full steering, with the output common mode 160 mV below
* vdd to keep the pairs saturated
rload_p vdd outp {250*rspread}
rload_n vdd outn {250*rspread}

* unit cells
* A cell is on phase b while its select is high. rx_core sets the select to the cell's
* thermometer bit xor pi_code[5], so the cells that change thermometer bit at a quadrant
* boundary stay on their phase and one cell moves.
xcell0 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel0 selb0 ibias vss phase_interp_cell
xcell1 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel1 selb1 ibias vss phase_interp_cell
xcell2 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel2 selb2 ibias vss phase_interp_cell
xcell3 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel3 selb3 ibias vss phase_interp_cell
xcell4 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel4 selb4 ibias vss phase_interp_cell
xcell5 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel5 selb5 ibias vss phase_interp_cell
xcell6 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel6 selb6 ibias vss phase_interp_cell
xcell7 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel7 selb7 ibias vss phase_interp_cell
xcell8 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel8 selb8 ibias vss phase_interp_cell
xcell9 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel9 selb9 ibias vss phase_interp_cell
xcell10 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel10 selb10 ibias vss phase_interp_cell
xcell11 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel11 selb11 ibias vss phase_interp_cell
xcell12 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel12 selb12 ibias vss phase_interp_cell
xcell13 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel13 selb13 ibias vss phase_interp_cell
xcell14 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel14 selb14 ibias vss phase_interp_cell
xcell15 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel15 selb15 ibias vss phase_interp_cell
xcell16 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel16 selb16 ibias vss phase_interp_cell
xcell17 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel17 selb17 ibias vss phase_interp_cell
xcell18 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel18 selb18 ibias vss phase_interp_cell
xcell19 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel19 selb19 ibias vss phase_interp_cell
xcell20 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel20 selb20 ibias vss phase_interp_cell
xcell21 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel21 selb21 ibias vss phase_interp_cell
xcell22 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel22 selb22 ibias vss phase_interp_cell
xcell23 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel23 selb23 ibias vss phase_interp_cell
xcell24 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel24 selb24 ibias vss phase_interp_cell
xcell25 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel25 selb25 ibias vss phase_interp_cell
xcell26 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel26 selb26 ibias vss phase_interp_cell
xcell27 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel27 selb27 ibias vss phase_interp_cell
xcell28 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel28 selb28 ibias vss phase_interp_cell
xcell29 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel29 selb29 ibias vss phase_interp_cell
xcell30 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel30 selb30 ibias vss phase_interp_cell
xcell31 outp outn phase_a_p phase_a_n phase_b_p phase_b_n sel31 selb31 ibias vss phase_interp_cell

.ends phase_interp
