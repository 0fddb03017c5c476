.subckt ref_ladder refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ vdd vss

* string, 0.12 mA and 10 mV a segment at tt
* the string stays live in cal, because the trim reads its taps through the T/H
* the taps carry no decoupling, because a kick common to all taps can only leave through
* rtop and rbot, and tap capacitance would stretch that recovery past the comparator decision
rtop vdd refp14 {4.25k*rspread}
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
rbot refp0 vss {414*rspread}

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

.ends ref_ladder
