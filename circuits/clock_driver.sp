.subckt clock_driver inp inn en_a en_b ck_a ckb_a ck_b ckb_b clk_adc vdd vss

* bias, i = (vdd - vgs)/r so that i*r of the loads holds over the resistor spread
rbias vdd bias {9k*rspread}
* 4 fins: 10 uA a fin, a quarter of the tail
Nbias bias bias vss vss nmos_lvt l=20n nfin=4

* input amplifier
* the load drop puts the outputs near the inverter trip point, so the stage is dc coupled
* 20 fins: 100 uA a side, a quarter more than before the duty loop's injection
Ntail tail bias vss vss nmos_lvt l=20n nfin=20
* 8 fins: vgs low enough to leave the tail 0.15 V at ss_cold
Npre_p pre_n inp tail vss nmos_lvt l=20n nfin=8
Npre_n pre_p inn tail vss nmos_lvt l=20n nfin=8
* 5 kohm: the balanced outputs sit near the trip point of the inverters below
rpre_p vdd pre_p {5k*rspread}
rpre_n vdd pre_n {5k*rspread}

* duty loop
* the four sampler clocks average to vdd/2 at 50 % duty, and also when the sub-ADC clocks are
* gated (ck high, ckb low), so the loop holds its state in idle and at the lane's operating point
* 40 kohm a clock with 20 kohm to vdd: the mean sits at 2/3 vdd, where the nmos pair has headroom
rduty_ck_a ck_a duty {40k*rspread}
rduty_ckb_a ckb_a duty {40k*rspread}
rduty_ck_b ck_b duty {40k*rspread}
rduty_ckb_b ckb_b duty {40k*rspread}
rduty_up vdd duty {20k*rspread}
* 50 fF: 0.33 ns with the 6.7 kohm of the network, well inside the loop's time constant
cduty duty vss {50f*cspread}
* reference at 2/3 vdd, filtered like the mean
rdref_top vdd duty_ref {40k*rspread}
rdref_bottom duty_ref vss {80k*rspread}
cdref duty_ref vss {50f*cspread}
* error amplifier
* 1 fin: 10 uA from the bias diode
Nloop_tail loop_tail bias vss vss nmos_lvt l=20n nfin=1
* 2 fins a side, 1-fin mirror: a plain gain stage, the capacitor below does the integrating
Nloop_ref loop_mirror duty_ref loop_tail vss nmos_lvt l=20n nfin=2
Nloop_sense duty_ctl duty loop_tail vss nmos_lvt l=20n nfin=2
Nloop_diode loop_mirror loop_mirror vdd vdd pmos_lvt l=20n nfin=1
Nloop_load duty_ctl loop_mirror vdd vdd pmos_lvt l=20n nfin=1
* 100 fF: a time constant of about 3.5 ns at ss_cold, so a bench that starts it at rest waits
* several of them. The first period after quad0 toggles is about 60 % high on both clocks, and the
* loop answers that glitch with a dip of about 0.5 % over the next codes, so a faster loop would
* bring the boundary steps back.
cloop duty_ctl vss {100f*cspread}
* injection into both preamplifier loads
* 4 fins: four times the amplifier's load, so a balanced amplifier leaves a current that can
* move either way, and the 20-fin tail restores the load drop it takes
Ninj_p pre_p duty_ctl vdd vdd pmos_lvt l=20n nfin=4
Ninj_n pre_n duty_ctl vdd vdd pmos_lvt l=20n nfin=4

* first inverters
* 4 to 1 fins: trip point 0.36 to 0.43 V over the corners
Namp_pp amp_p pre_p vdd vdd pmos_lvt l=20n nfin=4
Namp_pn amp_p pre_p vss vss nmos_lvt l=20n nfin=1
Namp_np amp_n pre_n vdd vdd pmos_lvt l=20n nfin=4
Namp_nn amp_n pre_n vss vss nmos_lvt l=20n nfin=1

* second stage into the rails
* 6 to 4 fins: three times the alignment pair, which only trims the edges
Nrail_pp rail_p amp_p vdd vdd pmos_lvt l=20n nfin=6
Nrail_pn rail_p amp_p vss vss nmos_lvt l=20n nfin=4
Nrail_np rail_n amp_n vdd vdd pmos_lvt l=20n nfin=6
Nrail_nn rail_n amp_n vss vss nmos_lvt l=20n nfin=4

* rail alignment
* the weak cross-coupled pair pulls each rail edge toward the middle of the two. A pair as
* strong as the rail drivers would fix the duty cycle, but it then follows the later of the
* two single-ended crossings, whose time moves with the code-dependent output swing.
Nalign_pp rail_p rail_n vdd vdd pmos_lvt l=20n nfin=2
Nalign_pn rail_p rail_n vss vss nmos_lvt l=20n nfin=1
Nalign_np rail_n rail_p vdd vdd pmos_lvt l=20n nfin=2
Nalign_nn rail_n rail_p vss vss nmos_lvt l=20n nfin=1

* enable inverters, 1 fin: static
Nen_a_p en_a_b en_a vdd vdd pmos_lvt l=20n nfin=1
Nen_a_n en_a_b en_a vss vss nmos_lvt l=20n nfin=1
Nen_b_p en_b_b en_b vdd vdd pmos_lvt l=20n nfin=1
Nen_b_n en_b_b en_b vss vss nmos_lvt l=20n nfin=1

* gates
* ck_x is a nand that holds it high when disabled, ckb_x a nor that holds it low. Each rail
* sees one nor and two nands, the dummy included, so both rails carry the same load.
* Series devices are sized up (4 against 3, 6 against 2) to keep rise and fall close.
Nck_a_pa gck_a en_a vdd vdd pmos_lvt l=20n nfin=3
Nck_a_pb gck_a rail_n vdd vdd pmos_lvt l=20n nfin=3
Nck_a_na gck_a rail_n ck_a_mid vss nmos_lvt l=20n nfin=4
Nck_a_nb ck_a_mid en_a vss vss nmos_lvt l=20n nfin=4

Nckb_a_pa ckb_a_mid en_a_b vdd vdd pmos_lvt l=20n nfin=6
Nckb_a_pb gckb_a rail_p ckb_a_mid vdd pmos_lvt l=20n nfin=6
Nckb_a_na gckb_a rail_p vss vss nmos_lvt l=20n nfin=2
Nckb_a_nb gckb_a en_a_b vss vss nmos_lvt l=20n nfin=2

Nck_b_pa gck_b en_b vdd vdd pmos_lvt l=20n nfin=3
Nck_b_pb gck_b rail_p vdd vdd pmos_lvt l=20n nfin=3
Nck_b_na gck_b rail_p ck_b_mid vss nmos_lvt l=20n nfin=4
Nck_b_nb ck_b_mid en_b vss vss nmos_lvt l=20n nfin=4

Nckb_b_pa ckb_b_mid en_b_b vdd vdd pmos_lvt l=20n nfin=6
Nckb_b_pb gckb_b rail_n ckb_b_mid vdd pmos_lvt l=20n nfin=6
Nckb_b_na gckb_b rail_n vss vss nmos_lvt l=20n nfin=2
Nckb_b_nb gckb_b en_b_b vss vss nmos_lvt l=20n nfin=2

Nadc_pa gadc vdd vdd vdd pmos_lvt l=20n nfin=3
Nadc_pb gadc rail_p vdd vdd pmos_lvt l=20n nfin=3
Nadc_na gadc rail_p adc_mid vss nmos_lvt l=20n nfin=4
Nadc_nb adc_mid vdd vss vss nmos_lvt l=20n nfin=4

Ndummy_pa gdummy vdd vdd vdd pmos_lvt l=20n nfin=3
Ndummy_pb gdummy rail_n vdd vdd pmos_lvt l=20n nfin=3
Ndummy_na gdummy rail_n dummy_mid vss nmos_lvt l=20n nfin=4
Ndummy_nb dummy_mid vdd vss vss nmos_lvt l=20n nfin=4

* output buffers
* 20 fins on both sides: equal rise and fall into the sampler clock load, which sets
* the duty cycle of ck_x
Nbuf_ck_a_p1 bck_a gck_a vdd vdd pmos_lvt l=20n nfin=8
Nbuf_ck_a_n1 bck_a gck_a vss vss nmos_lvt l=20n nfin=6
Nbuf_ck_a_p2 ck_a bck_a vdd vdd pmos_lvt l=20n nfin=20
Nbuf_ck_a_n2 ck_a bck_a vss vss nmos_lvt l=20n nfin=20

Nbuf_ckb_a_p1 bckb_a gckb_a vdd vdd pmos_lvt l=20n nfin=8
Nbuf_ckb_a_n1 bckb_a gckb_a vss vss nmos_lvt l=20n nfin=6
Nbuf_ckb_a_p2 ckb_a bckb_a vdd vdd pmos_lvt l=20n nfin=20
Nbuf_ckb_a_n2 ckb_a bckb_a vss vss nmos_lvt l=20n nfin=20

Nbuf_ck_b_p1 bck_b gck_b vdd vdd pmos_lvt l=20n nfin=8
Nbuf_ck_b_n1 bck_b gck_b vss vss nmos_lvt l=20n nfin=6
Nbuf_ck_b_p2 ck_b bck_b vdd vdd pmos_lvt l=20n nfin=20
Nbuf_ck_b_n2 ck_b bck_b vss vss nmos_lvt l=20n nfin=20

Nbuf_ckb_b_p1 bckb_b gckb_b vdd vdd pmos_lvt l=20n nfin=8
Nbuf_ckb_b_n1 bckb_b gckb_b vss vss nmos_lvt l=20n nfin=6
Nbuf_ckb_b_p2 ckb_b bckb_b vdd vdd pmos_lvt l=20n nfin=20
Nbuf_ckb_b_n2 ckb_b bckb_b vss vss nmos_lvt l=20n nfin=20

* 4 and 3 fins: clk_adc drives one logic input and 3 fF of wire
Nbuf_adc_p1 badc gadc vdd vdd pmos_lvt l=20n nfin=4
Nbuf_adc_n1 badc gadc vss vss nmos_lvt l=20n nfin=3
Nbuf_adc_p2 clk_adc badc vdd vdd pmos_lvt l=20n nfin=4
Nbuf_adc_n2 clk_adc badc vss vss nmos_lvt l=20n nfin=3

c_loop_tail loop_tail vss {0.15f*cspread}
c_loop_mirror loop_mirror vss {0.15f*cspread}
c_bias bias vss {0.15f*cspread}
c_tail tail vss {0.15f*cspread}
c_pre_p pre_p vss {0.15f*cspread}
c_pre_n pre_n vss {0.15f*cspread}
c_amp_p amp_p vss {0.15f*cspread}
c_amp_n amp_n vss {0.15f*cspread}
c_rail_p rail_p vss {0.15f*cspread}
c_rail_n rail_n vss {0.15f*cspread}
c_en_a_b en_a_b vss {0.15f*cspread}
c_en_b_b en_b_b vss {0.15f*cspread}
c_gck_a gck_a vss {0.15f*cspread}
c_gckb_a gckb_a vss {0.15f*cspread}
c_gck_b gck_b vss {0.15f*cspread}
c_gckb_b gckb_b vss {0.15f*cspread}
c_gadc gadc vss {0.15f*cspread}
c_gdummy gdummy vss {0.15f*cspread}
c_ck_a_mid ck_a_mid vss {0.15f*cspread}
c_ckb_a_mid ckb_a_mid vss {0.15f*cspread}
c_ck_b_mid ck_b_mid vss {0.15f*cspread}
c_ckb_b_mid ckb_b_mid vss {0.15f*cspread}
c_adc_mid adc_mid vss {0.15f*cspread}
c_dummy_mid dummy_mid vss {0.15f*cspread}
c_bck_a bck_a vss {0.15f*cspread}
c_bckb_a bckb_a vss {0.15f*cspread}
c_bck_b bck_b vss {0.15f*cspread}
c_bckb_b bckb_b vss {0.15f*cspread}
c_badc badc vss {0.15f*cspread}

.ends clock_driver
