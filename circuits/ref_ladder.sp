.subckt ref_ladder refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ cal vdd vss

* string, 0.12 mA and 10 mV a segment at tt
* the taps carry no decoupling, because a kick common to all taps can only leave through
* rtop and rbot, and tap capacitance would stretch that recovery past the comparator decision
* 64 fins: about 110 ohm of the 4.25 k above the top tap
Nhead head cal vdd vdd pmos_lvt l=20n nfin=64
rtop head refp14 {4.14k*rspread}
rseg14 refp14 refp13 {83.3*rspread}
rseg13 refp13 refp12 {83.3*rspread}
rseg12 refp12 refp11 {83.3*rspread}
rseg11 refp11 refp10 {83.3*rspread}
rseg10 refp10 refp9 {83.3*rspread}
rseg9 refp9 refp8 {83.3*rspread}
rseg8 refp8 refp7 {83.3*rspread}
rseg7 refp7 refp6 {83.3*rspread}
rseg6 refp6 refp5 {83.3*rspread}
rseg5 refp5 refp4 {83.3*rspread}
rseg4 refp4 refp3 {83.3*rspread}
rseg3 refp3 refp2 {83.3*rspread}
rseg2 refp2 refp1 {83.3*rspread}
rseg1 refp1 refp0 {83.3*rspread}
rbot refp0 foot {334*rspread}
* 64 fins: about 80 ohm of the 420 ohm below the bottom tap
Nfoot foot calb vss vss nmos_lvt l=20n nfin=64

* each tap also feeds the refn input of its mirror comparator
rstrap0 refp14 refn0 {10*rspread}
rstrap1 refp13 refn1 {10*rspread}
rstrap2 refp12 refn2 {10*rspread}
rstrap3 refp11 refn3 {10*rspread}
rstrap4 refp10 refn4 {10*rspread}
rstrap5 refp9 refn5 {10*rspread}
rstrap6 refp8 refn6 {10*rspread}
rstrap7 refp7 refn7 {10*rspread}
rstrap8 refp6 refn8 {10*rspread}
rstrap9 refp5 refn9 {10*rspread}
rstrap10 refp4 refn10 {10*rspread}
rstrap11 refp3 refn11 {10*rspread}
rstrap12 refp2 refn12 {10*rspread}
rstrap13 refp1 refn13 {10*rspread}
rstrap14 refp0 refn14 {10*rspread}

* calibration level
* in cal the string is cut at both ends, so no DC current runs in it and every tap settles
* to the centre level that this divider holds
* 16 fins each: small next to the 34 k divider
Ncal_p caltop calb vdd vdd pmos_lvt l=20n nfin=16
rcal_top caltop refp7 {28.6k*rspread}
rcal_bot refp7 calfoot {5.67k*rspread}
Ncal_n calfoot cal vss vss nmos_lvt l=20n nfin=16

* ties to the centre tap
* 2 fins: no DC current, they only speed up settling in cal
Ntie0 refp0 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie1 refp1 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie2 refp2 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie3 refp3 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie4 refp4 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie5 refp5 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie6 refp6 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie8 refp8 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie9 refp9 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie10 refp10 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie11 refp11 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie12 refp12 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie13 refp13 cal refp7 vss nmos_lvt l=20n nfin=2
Ntie14 refp14 cal refp7 vss nmos_lvt l=20n nfin=2

* cal inverter
* 2 fins: static load only
Ncalb_n calb cal vss vss nmos_lvt l=20n nfin=2
Ncalb_p calb cal vdd vdd pmos_lvt l=20n nfin=2

c_head head vss {0.15f*cspread}
c_foot foot vss {0.15f*cspread}
c_caltop caltop vss {0.15f*cspread}
c_calfoot calfoot vss {0.15f*cspread}
c_calb calb vss {0.15f*cspread}

.ends ref_ladder
