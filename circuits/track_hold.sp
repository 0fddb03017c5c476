.subckt track_hold inp inn outp outn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ gate lock vdd vss

* sampling switches
* 24 fins: about 350 ohm at 0.195 V in and ss_cold, a third of the track time constant
Nsw_p inp gate outp vss nmos_lvt l=20n nfin=24
Nsw_n inn gate outn vss nmos_lvt l=20n nfin=24

* half-size dummies
* 12 fins: half the switch, absorbs its hold-side channel charge
Ndum_p outp dgate outp vss nmos_lvt l=20n nfin=12
Ndum_n outn dgate outn vss nmos_lvt l=20n nfin=12

* hold capacitors
cs_p outp vss {6f*cspread}
cs_n outn vss {6f*cspread}

* switch gate, nor of ckb and cal
* the gate falls fast and rises slowly, so this switch opens a few ps before the other
* sub-ADC's switch, clocked by the opposite edge, closes onto the shared input
* 20 fins: opens the switch within a few ps of ckb rising
Ngate_ck gate ckb vss vss nmos_lvt l=20n nfin=20
Ngate_cal gate cal vss vss nmos_lvt l=20n nfin=4
* 6 fins in series: slow turn-on, 3 to 6 ps after the other switch turns off
Ngate_pu gate ckb gate_mid vdd pmos_lvt l=20n nfin=6
Ngate_pcal gate_mid cal vdd vdd pmos_lvt l=20n nfin=6

* dummy gate, nor of ck and cal
* a copy of the switch driver, so ck and ckb carry equal loads
Ndgate_ck dgate ck vss vss nmos_lvt l=20n nfin=20
Ndgate_cal dgate cal vss vss nmos_lvt l=20n nfin=4
Ndgate_pu dgate ck dgate_mid vdd pmos_lvt l=20n nfin=6
Ndgate_pcal dgate_mid cal vdd vdd pmos_lvt l=20n nfin=6

* calibration short
* in cal both switch and dummy gates stay low, so the comparators see no sample and no
* clock charge; the hold nodes meet at mid, which carries no DC current, and the weak pair
* from the inputs holds mid at the input common mode
* 16 fins: about 450 ohm a side, 11 ps differential settling
Nshort_p outp cal mid vss nmos_lvt l=20n nfin=16
Nshort_n outn cal mid vss nmos_lvt l=20n nfin=16
* 1 fin: several kilohm, a light load on the equaliser in cal
Ncm_p inp cal mid vss nmos_lvt l=20n nfin=1
Ncm_n inn cal mid vss nmos_lvt l=20n nfin=1

c_gate gate vss {0.15f*cspread}
c_gate_mid gate_mid vss {0.15f*cspread}
c_dgate dgate vss {0.15f*cspread}
c_dgate_mid dgate_mid vss {0.15f*cspread}
c_mid mid vss {0.15f*cspread}

.ends track_hold
