.subckt comparator inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss

* clock inversion
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: resets the core well inside the low phase
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=10 $ 10 fins: the falling ckb starts evaluation, so this edge is the fast one

* input stage, inp and refn on side a, inn and refp on side b
Ntail tail ckb vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: 2 mV decision within 60 ps at ss_hot; 20 fins gained nothing there
Nin_p da inp tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: offset is set by delvtrand, so the pair is sized for speed and kickback
Nref_n da refn tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches nin_p
Nin_n db inn tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches nin_p
Nref_p db refp tail vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches nin_p
Ntrim_a da trima tail vdd pmos_lvt l=20n nfin=8 $ 8 fins: twice an input device, so a 93 mV ladder swing reaches past 80 mV either way
Ntrim_b db trimb tail vdd pmos_lvt l=20n nfin=8 $ 8 fins: matches ntrim_a

* regeneration
Nlat_pa xa xb da vdd pmos_lvt l=20n nfin=8 $ 8 fins: regeneration at ss_hot
Nlat_pb xb xa db vdd pmos_lvt l=20n nfin=8 $ 8 fins: regeneration at ss_hot
Nlat_na xa xb vss vss nmos_lvt l=20n nfin=8 $ 8 fins: regeneration starts near 0.3 V, where the nmos pair is weak
Nlat_nb xb xa vss vss nmos_lvt l=20n nfin=8 $ 8 fins: regeneration starts near 0.3 V, where the nmos pair is weak

* reset
* without the da and db pull-downs the core kept part of the last decision and missed 2 mV steps
Nrst_da da ckb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: full reset within 60 ps
Nrst_db db ckb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: full reset within 60 ps
Nrst_xa xa ckb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: full reset within 60 ps, light load on the core
Nrst_xb xb ckb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: full reset within 60 ps, light load on the core

* buffers
* xa and xb drive only these, so their load does not depend on the held decision.
* only the falling edge is timed, since the rising one comes back in reset
Nbuf_pa ya xa vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: restores ya in reset, untimed
Nbuf_na ya xa vss vss nmos_lvt l=20n nfin=6 $ 6 fins: a low trip point, so ya falls as xa crosses vdd/2
Nbuf_pb yb xb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: restores yb in reset, untimed
Nbuf_nb yb xb vss vss nmos_lvt l=20n nfin=6 $ 6 fins: a low trip point, so yb falls as xb crosses vdd/2

* output latch, set by ya and yb against a cross-coupled keeper
* each set device only pulls up, so the falling output comes from the keeper once the other
* output has risen. The keeper is ratioed against the set device on the rising edge
Nset_p outp yb vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: overpowers the 5-fin keeper pull-down and drives 3 fF and a logic input
Nset_n outn ya vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: matches nset_p
Nkeep_pp outp outn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds the high level through reset only
Nkeep_np outp outn vss vss nmos_lvt l=20n nfin=5 $ 5 fins: the falling edge, within 60 ps at ss_hot
Nkeep_pn outn outp vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds the high level through reset only
Nkeep_nn outn outp vss vss nmos_lvt l=20n nfin=5 $ 5 fins: the falling edge, within 60 ps at ss_hot

* trim ladder on side a, rising with the code
* an r-2r ladder of 150 and 300 kohm from the trim bits, pulled to 0.080 V at code 0 and
* 0.173 V at code 63 (proportional to vdd), 20 kohm at the replica gate. A low gate draws more
* current a volt, so the window sits above the 0.12 V of side b, where the two sides reach
* about as far, and the steepest steps, at code 0, stay small
rlad_end lad0 vss {300k*rspread}
rlad_leg0 lad0 trim0 {300k*rspread}
rlad_ser0 lad0 lad1 {150k*rspread}
rlad_leg1 lad1 trim1 {300k*rspread}
rlad_ser1 lad1 lad2 {150k*rspread}
rlad_leg2 lad2 trim2 {300k*rspread}
rlad_ser2 lad2 lad3 {150k*rspread}
rlad_leg3 lad3 trim3 {300k*rspread}
rlad_ser3 lad3 lad4 {150k*rspread}
rlad_leg4 lad4 trim4 {300k*rspread}
rlad_ser4 lad4 trima {150k*rspread}
rlad_leg5 trima trim5 {300k*rspread}
rlad_up vdd trima {177k*rspread}
rlad_down trima vss {27.0k*rspread}

* midscale on side b
* 0.12 V through the same 20 kohm as side a, so both replica gates take the same kick
rmid_up vdd trimb {118k*rspread}
rmid_down trimb vss {24.4k*rspread}

* replica gate decoupling
* at 3 fF the kick left on the replica gates after each decision moved the threshold of the
* next one by more than 1 mV; at 10 fF a 16-code step is within 0.04 mV at its first vote at ss
ctrim_a trima vss {10f*cspread}
ctrim_b trimb vss {10f*cspread}

* local wiring
c_ckb ckb vss {0.15f*cspread}
c_tail tail vss {0.15f*cspread}
c_da da vss {0.15f*cspread}
c_db db vss {0.15f*cspread}
c_xa xa vss {0.15f*cspread}
c_xb xb vss {0.15f*cspread}
c_ya ya vss {0.15f*cspread}
c_yb yb vss {0.15f*cspread}
c_lad0 lad0 vss {0.15f*cspread}
c_lad1 lad1 vss {0.15f*cspread}
c_lad2 lad2 vss {0.15f*cspread}
c_lad3 lad3 vss {0.15f*cspread}
c_lad4 lad4 vss {0.15f*cspread}
.ends comparator
