.subckt bias ibias_ctle ibias_pi en vdd vss

* enable inverter
* 2 and 1 fins: static logic level only
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=2
Nen_n enb en vss vss nmos_lvt l=20n nfin=1

* reference at vdd/7
rref_top vdd vref {60k*rspread}
rref_bottom vref vss {10k*rspread}
cref vref vss {200f*cspread}

* error amplifier, PMOS pair at the low reference level
* 4 fins: a small drop beside the 20 kohm tail
Namp_en amp_top enb vdd vdd pmos_lvt l=20n nfin=4
ramp_tail amp_top amp_source {20k*rspread}
* 2 fins: high Vsg keeps both drains near the follower gate
Namp_ref amp_mirror vref amp_source vdd pmos_lvt l=20n nfin=2
Namp_fb amp_out sense amp_source vdd pmos_lvt l=20n nfin=2
* 1 fin: about 6 uA a side
Namp_diode amp_mirror amp_mirror vss vss nmos_lvt l=20n nfin=1
Namp_load amp_out amp_mirror vss vss nmos_lvt l=20n nfin=1
* dominant pole of the regulation loop
camp amp_out vss {500f*cspread}
* 1 fin: discharges the follower gate when disabled
Namp_off amp_out enb vss vss nmos_lvt l=20n nfin=1

* 20 uA = vref/rset, sunk straight from the CTLE mirror diode
* 32 fins: weak inversion, so the follower gate stays below the amplifier source
Nreg_ctle ibias_ctle amp_out sense vss nmos_lvt l=20n nfin=32
rset sense vss {5k*rspread}

* second copy for the interpolator
* 32 fins: same as the first copy
Nreg_pi mirror amp_out sense_pi vss nmos_lvt l=20n nfin=32
rset_pi sense_pi vss {5k*rspread}
* 8 fins: 2.5 uA a fin, output near one NMOS Vgs
Nmirror mirror mirror vdd vdd pmos_lvt l=20n nfin=8
Nout_pi ibias_pi mirror vdd vdd pmos_lvt l=20n nfin=8

c_enb enb vss {0.15f*cspread}
c_vref vref vss {0.15f*cspread}
c_amp_top amp_top vss {0.15f*cspread}
c_amp_source amp_source vss {0.15f*cspread}
c_amp_mirror amp_mirror vss {0.15f*cspread}
c_amp_out amp_out vss {0.15f*cspread}
c_sense sense vss {0.15f*cspread}
c_mirror mirror vss {0.15f*cspread}
c_sense_pi sense_pi vss {0.15f*cspread}

.ends bias
