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

* switch gate, nor of ckb, cal and lock
* lock is the other sub-ADC's switch gate, so this switch closes only after that one has opened,
* at any duty cycle
* 24 fins: opens the switch within a few ps of ckb rising, with the other gate's lock input and
* the dummy driver on this gate
Ngate_ck gate ckb vss vss nmos_lvt l=20n nfin=24
* 4 fins: holds the gate low in cal, where ckb and lock can both be low
Ngate_cal gate cal vss vss nmos_lvt l=20n nfin=4
* 8 fins: sets how far lock must fall before the stack pulls the gate up
Ngate_lock gate lock vss vss nmos_lvt l=20n nfin=8
* 24 fins in a stack of three: the gate passes 0.3 V 5 to 10 ps after lock has, while a stack of
* 6-fin devices took 14 ps to 0.3 V and 36 ps to 0.6 V at ss_hot. ckb is nearest the gate, so a
* track that starts on ckb finds the stack above it already charged
Ngate_pcal gate_top cal vdd vdd pmos_lvt l=20n nfin=24
Ngate_plock gate_mid lock gate_top vdd pmos_lvt l=20n nfin=24
Ngate_pck gate ckb gate_mid vdd pmos_lvt l=20n nfin=24

* dummy gate, the inverse of the switch gate
* the dummies turn on as the switch turns off at any duty cycle; driven from ck, they turned on
* up to 12 ps early at 55 % and the pedestal reached 3.7 mV
* 4 and 6 fins: the 24 dummy fins in a few ps, a light load on the switch gate
Ndgate_n dgate gate vss vss nmos_lvt l=20n nfin=4
Ndgate_p dgate gate vdd vdd pmos_lvt l=20n nfin=6

* ck load
* the switch gate does not use ck, so this copy of the gate driver's ckb input keeps the clock
* driver's two rails equally loaded
Nckload_n ckload ck vss vss nmos_lvt l=20n nfin=24
Nckload_p ckload ck vdd vdd pmos_lvt l=20n nfin=24

* calibration path
* in cal the switch stays open and the one-hot cal_sel ties the hold nodes to tap pair k, so
* comparator k is trimmed at its own threshold. Outside cal the common switch keeps the fifteen
* select switches off the hold nodes, whatever cal_sel holds
* 64 fins: about 0.13 kohm at the top tap at ss_cold, and the only cal diffusion on each hold node
Ncal_p outp cal calp vss nmos_lvt l=20n nfin=64
Ncal_n outn cal caln vss nmos_lvt l=20n nfin=64

* tap select
* 64 fins: about 0.13 kohm at the top tap at ss_cold, where 0.21 V of overdrive is left. The kick
* of all 15 comparators returns through this path to one tap pair, and the hold nodes lag the
* taps by the path's time constant (1.07 mV at the decision at ss_hot with 32 fins, 0.55 mV with
* 64). Their diffusion sits on the bus, not on the hold nodes
Nsel0_p calp cal_sel0 refp0 vss nmos_lvt l=20n nfin=64
Nsel0_n caln cal_sel0 refn0 vss nmos_lvt l=20n nfin=64
Nsel1_p calp cal_sel1 refp1 vss nmos_lvt l=20n nfin=64
Nsel1_n caln cal_sel1 refn1 vss nmos_lvt l=20n nfin=64
Nsel2_p calp cal_sel2 refp2 vss nmos_lvt l=20n nfin=64
Nsel2_n caln cal_sel2 refn2 vss nmos_lvt l=20n nfin=64
Nsel3_p calp cal_sel3 refp3 vss nmos_lvt l=20n nfin=64
Nsel3_n caln cal_sel3 refn3 vss nmos_lvt l=20n nfin=64
Nsel4_p calp cal_sel4 refp4 vss nmos_lvt l=20n nfin=64
Nsel4_n caln cal_sel4 refn4 vss nmos_lvt l=20n nfin=64
Nsel5_p calp cal_sel5 refp5 vss nmos_lvt l=20n nfin=64
Nsel5_n caln cal_sel5 refn5 vss nmos_lvt l=20n nfin=64
Nsel6_p calp cal_sel6 refp6 vss nmos_lvt l=20n nfin=64
Nsel6_n caln cal_sel6 refn6 vss nmos_lvt l=20n nfin=64
Nsel7_p calp cal_sel7 refp7 vss nmos_lvt l=20n nfin=64
Nsel7_n caln cal_sel7 refn7 vss nmos_lvt l=20n nfin=64
Nsel8_p calp cal_sel8 refp8 vss nmos_lvt l=20n nfin=64
Nsel8_n caln cal_sel8 refn8 vss nmos_lvt l=20n nfin=64
Nsel9_p calp cal_sel9 refp9 vss nmos_lvt l=20n nfin=64
Nsel9_n caln cal_sel9 refn9 vss nmos_lvt l=20n nfin=64
Nsel10_p calp cal_sel10 refp10 vss nmos_lvt l=20n nfin=64
Nsel10_n caln cal_sel10 refn10 vss nmos_lvt l=20n nfin=64
Nsel11_p calp cal_sel11 refp11 vss nmos_lvt l=20n nfin=64
Nsel11_n caln cal_sel11 refn11 vss nmos_lvt l=20n nfin=64
Nsel12_p calp cal_sel12 refp12 vss nmos_lvt l=20n nfin=64
Nsel12_n caln cal_sel12 refn12 vss nmos_lvt l=20n nfin=64
Nsel13_p calp cal_sel13 refp13 vss nmos_lvt l=20n nfin=64
Nsel13_n caln cal_sel13 refn13 vss nmos_lvt l=20n nfin=64
Nsel14_p calp cal_sel14 refp14 vss nmos_lvt l=20n nfin=64
Nsel14_n caln cal_sel14 refn14 vss nmos_lvt l=20n nfin=64

c_gate gate vss {0.15f*cspread}
c_gate_top gate_top vss {0.15f*cspread}
c_gate_mid gate_mid vss {0.15f*cspread}
c_dgate dgate vss {0.15f*cspread}
c_ckload ckload vss {0.15f*cspread}
c_calp calp vss {0.15f*cspread}
c_caln caln vss {0.15f*cspread}

.ends track_hold
