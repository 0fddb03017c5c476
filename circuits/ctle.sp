.subckt ctle inp inn outp outn ibias en vdd vss

* input shelf, halves the long-run swing at the gates
rshelf_p inp gp {2k*rspread}
cshelf_p inp gp {100f*cspread}
rshelf_n inn gn {2k*rspread}
cshelf_n inn gn {100f*cspread}
rshelf_shunt gp gn {4k*rspread}

* tail mirror
* 8 fins: 2.5 uA a fin, close to the tail density
Nbias ibias ibias vdd vdd pmos_lvt l=20n nfin=8
* 218 fins: 27 times the diode, 545 uA a side
Ntail_p sp ibias vdd vdd pmos_lvt l=20n nfin=218
Ntail_n sn ibias vdd vdd pmos_lvt l=20n nfin=218
* 2 fins: only holds the mirror gate at vdd when disabled
Noff ibias en vdd vdd pmos_lvt l=20n nfin=2

* input pair, drains crossed so that outp follows inp
* 240 fins: 2.3 uA a fin at 545 uA
Nin_p outn gp sp vdd pmos_lvt l=20n nfin=240
Nin_n outp gn sn vdd pmos_lvt l=20n nfin=240

* degeneration, zero near 2 GHz
rdegen sp sn {385*rspread}
cdegen sp sn {210f*cspread}

* loads, 545 uA into 220 ohm gives 0.12 V
rload_p outp vss {220*rspread}
rload_n outn vss {220*rspread}

c_gp gp vss {0.15f*cspread}
c_gn gn vss {0.15f*cspread}
c_sp sp vss {0.15f*cspread}
c_sn sn vss {0.15f*cspread}

.ends ctle
