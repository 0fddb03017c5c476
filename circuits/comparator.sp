.subckt comparator inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss

* clock inversion
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: resets the core well inside the low phase
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=10 $ 10 fins: the falling ckb starts evaluation, so this edge is the fast one

* input stage, inp and refn on side a, inn and refp on side b
Ntail tail ckb vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: 2 mV decision near 60 ps at ss_hot
Nin_p da inp tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: offset is set by delvtrand, so the pair is sized for speed and kickback
Nref_n da refn tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches nin_p
Nin_n db inn tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches nin_p
Nref_p db refp tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches nin_p
Ntrim_a da trima tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: trim replica equal to one input device
Ntrim_b db trimb tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: trim replica equal to one input device

* regeneration
Nlat_pa xa xb da vdd pmos_lvt l=20n nfin=8 $ 8 fins: regeneration at ss_hot
Nlat_pb xb xa db vdd pmos_lvt l=20n nfin=8 $ 8 fins: regeneration at ss_hot
Nlat_na xa xb vss vss nmos_lvt l=20n nfin=8 $ 8 fins: regeneration starts near 0.3 V, where the nmos pair is weak
Nlat_nb xb xa vss vss nmos_lvt l=20n nfin=8 $ 8 fins: regeneration starts near 0.3 V, where the nmos pair is weak

* reset
Nrst_da da ckb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: full reset within 60 ps
Nrst_db db ckb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: full reset within 60 ps
Nrst_xa xa ckb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: full reset within 60 ps, light load on the core
Nrst_xb xb ckb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: full reset within 60 ps, light load on the core

* output buffers
Nbuf_pa ya xa vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: fan-out of about 3 into the output pull-up
Nbuf_na ya xa vss vss nmos_lvt l=20n nfin=3 $ 3 fins: equal load on xa and xb
Nbuf_pb yb xb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: fan-out of about 3 into the output pull-up
Nbuf_nb yb xb vss vss nmos_lvt l=20n nfin=3 $ 3 fins: equal load on xa and xb

* output drivers and keeper
* xa and xb drive only the first buffers, so their load does not depend on the held decision.
* a pull-down gated straight from xa made decisions alternate over a 3 mV band near threshold.
Nbuf2_pa za ya vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives the 6-fin pull-down only
Nbuf2_na za ya vss vss nmos_lvt l=20n nfin=3 $ 3 fins: drives the 6-fin pull-down only
Nbuf2_pb zb yb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives the 6-fin pull-down only
Nbuf2_nb zb yb vss vss nmos_lvt l=20n nfin=3 $ 3 fins: drives the 6-fin pull-down only
Ndrv_pp outp yb vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: 3 fF wire and a logic input in about 20 ps
Ndrv_np outp za vss vss nmos_lvt l=20n nfin=6 $ 6 fins: the falling edge has one stage more
Ndrv_pn outn ya vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: 3 fF wire and a logic input in about 20 ps
Ndrv_nn outn zb vss vss nmos_lvt l=20n nfin=6 $ 6 fins: the falling edge has one stage more
Nkeep_pp outp outn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak enough for the drivers to overpower
Nkeep_np outp outn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak enough for the drivers to overpower
Nkeep_pn outn outp vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak enough for the drivers to overpower
Nkeep_nn outn outp vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak enough for the drivers to overpower

* inverted trim bits for the falling dac
Ninv0_p tn0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv0_n tn0 trim0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv1_p tn1 trim1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv1_n tn1 trim1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv2_p tn2 trim2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv2_n tn2 trim2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv3_p tn3 trim3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv3_n tn3 trim3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv4_p tn4 trim4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv4_n tn4 trim4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv5_p tn5 trim5 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs
Ninv5_n tn5 trim5 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a static level into 2 Mohm ladder legs

* trim dacs, side a rising and side b falling with the code
* two r-2r ladders with a pull-up and a shunt put each replica gate at 0.12 V +- 47 mV
* (proportional to vdd), so the trim moves the threshold by about +-95 mV at every corner
rlada_end lada0 vss {2000k*rspread}
rlada_leg0 lada0 trim0 {2000k*rspread}
rlada_ser0 lada0 lada1 {1000k*rspread}
rlada_leg1 lada1 trim1 {2000k*rspread}
rlada_ser1 lada1 lada2 {1000k*rspread}
rlada_leg2 lada2 trim2 {2000k*rspread}
rlada_ser2 lada2 lada3 {1000k*rspread}
rlada_leg3 lada3 trim3 {2000k*rspread}
rlada_ser3 lada3 lada4 {1000k*rspread}
rlada_leg4 lada4 trim4 {2000k*rspread}
rlada_ser4 lada4 trima {1000k*rspread}
rlada_leg5 trima trim5 {2000k*rspread}
rlada_up vdd trima {1300k*rspread}
rlada_down trima vss {179k*rspread}
clada_out trima vss {10f*cspread}
rladb_end ladb0 vss {2000k*rspread}
rladb_leg0 ladb0 tn0 {2000k*rspread}
rladb_ser0 ladb0 ladb1 {1000k*rspread}
rladb_leg1 ladb1 tn1 {2000k*rspread}
rladb_ser1 ladb1 ladb2 {1000k*rspread}
rladb_leg2 ladb2 tn2 {2000k*rspread}
rladb_ser2 ladb2 ladb3 {1000k*rspread}
rladb_leg3 ladb3 tn3 {2000k*rspread}
rladb_ser3 ladb3 ladb4 {1000k*rspread}
rladb_leg4 ladb4 tn4 {2000k*rspread}
rladb_ser4 ladb4 trimb {1000k*rspread}
rladb_leg5 trimb tn5 {2000k*rspread}
rladb_up vdd trimb {1300k*rspread}
rladb_down trimb vss {179k*rspread}
cladb_out trimb vss {10f*cspread}

* local wiring
c_ckb ckb vss {0.15f*cspread}
c_tail tail vss {0.15f*cspread}
c_da da vss {0.15f*cspread}
c_db db vss {0.15f*cspread}
c_xa xa vss {0.15f*cspread}
c_xb xb vss {0.15f*cspread}
c_ya ya vss {0.15f*cspread}
c_yb yb vss {0.15f*cspread}
c_za za vss {0.15f*cspread}
c_zb zb vss {0.15f*cspread}
c_tn0 tn0 vss {0.15f*cspread}
c_tn1 tn1 vss {0.15f*cspread}
c_tn2 tn2 vss {0.15f*cspread}
c_tn3 tn3 vss {0.15f*cspread}
c_tn4 tn4 vss {0.15f*cspread}
c_tn5 tn5 vss {0.15f*cspread}
c_lada0 lada0 vss {0.15f*cspread}
c_lada1 lada1 vss {0.15f*cspread}
c_lada2 lada2 vss {0.15f*cspread}
c_lada3 lada3 vss {0.15f*cspread}
c_lada4 lada4 vss {0.15f*cspread}
c_ladb0 ladb0 vss {0.15f*cspread}
c_ladb1 ladb1 vss {0.15f*cspread}
c_ladb2 ladb2 vss {0.15f*cspread}
c_ladb3 ladb3 vss {0.15f*cspread}
c_ladb4 ladb4 vss {0.15f*cspread}
c_trima trima vss {0.15f*cspread}
c_trimb trimb vss {0.15f*cspread}
.ends comparator
