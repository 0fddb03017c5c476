.subckt sub_adc inp inn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28
+ trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42
+ trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56
+ trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70
+ trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84
+ trim85 trim86 trim87 trim88 trim89
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 gate lock avdd vss

* sampler and references
xth inp inn holdp holdn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ gate lock avdd vss track_hold
xlad refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ avdd vss ref_ladder
chold_p holdp vss {c_wire_hold}
chold_n holdn vss {c_wire_hold}

* comparators, threshold (i-7)*20 mV, fired by ckb while the hold node is held
xc0 holdp holdn refp0 refn0 ckb trim0 trim1 trim2 trim3 trim4 trim5 therm0 thermb0 avdd vss comparator
xc1 holdp holdn refp1 refn1 ckb trim6 trim7 trim8 trim9 trim10 trim11 therm1 thermb1 avdd vss comparator
xc2 holdp holdn refp2 refn2 ckb trim12 trim13 trim14 trim15 trim16 trim17 therm2 thermb2 avdd vss comparator
xc3 holdp holdn refp3 refn3 ckb trim18 trim19 trim20 trim21 trim22 trim23 therm3 thermb3 avdd vss comparator
xc4 holdp holdn refp4 refn4 ckb trim24 trim25 trim26 trim27 trim28 trim29 therm4 thermb4 avdd vss comparator
xc5 holdp holdn refp5 refn5 ckb trim30 trim31 trim32 trim33 trim34 trim35 therm5 thermb5 avdd vss comparator
xc6 holdp holdn refp6 refn6 ckb trim36 trim37 trim38 trim39 trim40 trim41 therm6 thermb6 avdd vss comparator
xc7 holdp holdn refp7 refn7 ckb trim42 trim43 trim44 trim45 trim46 trim47 therm7 thermb7 avdd vss comparator
xc8 holdp holdn refp8 refn8 ckb trim48 trim49 trim50 trim51 trim52 trim53 therm8 thermb8 avdd vss comparator
xc9 holdp holdn refp9 refn9 ckb trim54 trim55 trim56 trim57 trim58 trim59 therm9 thermb9 avdd vss comparator
xc10 holdp holdn refp10 refn10 ckb trim60 trim61 trim62 trim63 trim64 trim65 therm10 thermb10 avdd vss
+ comparator
xc11 holdp holdn refp11 refn11 ckb trim66 trim67 trim68 trim69 trim70 trim71 therm11 thermb11 avdd vss
+ comparator
xc12 holdp holdn refp12 refn12 ckb trim72 trim73 trim74 trim75 trim76 trim77 therm12 thermb12 avdd vss
+ comparator
xc13 holdp holdn refp13 refn13 ckb trim78 trim79 trim80 trim81 trim82 trim83 therm13 thermb13 avdd vss
+ comparator
xc14 holdp holdn refp14 refn14 ckb trim84 trim85 trim86 trim87 trim88 trim89 therm14 thermb14 avdd vss
+ comparator

* outputs to the logic
cout0 therm0 vss {c_wire_comparator_out}
cout1 therm1 vss {c_wire_comparator_out}
cout2 therm2 vss {c_wire_comparator_out}
cout3 therm3 vss {c_wire_comparator_out}
cout4 therm4 vss {c_wire_comparator_out}
cout5 therm5 vss {c_wire_comparator_out}
cout6 therm6 vss {c_wire_comparator_out}
cout7 therm7 vss {c_wire_comparator_out}
cout8 therm8 vss {c_wire_comparator_out}
cout9 therm9 vss {c_wire_comparator_out}
cout10 therm10 vss {c_wire_comparator_out}
cout11 therm11 vss {c_wire_comparator_out}
cout12 therm12 vss {c_wire_comparator_out}
cout13 therm13 vss {c_wire_comparator_out}
cout14 therm14 vss {c_wire_comparator_out}
.ends sub_adc
