.subckt rx_afe padp padn ckip ckin ckqp ckqn en cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ en_a en_b pi_sign0 pi_sign1 pi_signb0 pi_signb1
+ pi_sel0 pi_sel1 pi_sel2 pi_sel3 pi_sel4 pi_sel5 pi_sel6 pi_sel7 pi_sel8 pi_sel9 pi_sel10
+ pi_sel11 pi_sel12 pi_sel13 pi_sel14 pi_sel15 pi_sel16 pi_sel17 pi_sel18 pi_sel19 pi_sel20 pi_sel21
+ pi_sel22 pi_sel23 pi_sel24 pi_sel25 pi_sel26 pi_sel27 pi_sel28 pi_sel29 pi_sel30 pi_sel31
+ pi_selb0 pi_selb1 pi_selb2 pi_selb3 pi_selb4 pi_selb5 pi_selb6 pi_selb7 pi_selb8 pi_selb9 pi_selb10
+ pi_selb11 pi_selb12 pi_selb13 pi_selb14 pi_selb15 pi_selb16 pi_selb17 pi_selb18 pi_selb19 pi_selb20 pi_selb21
+ pi_selb22 pi_selb23 pi_selb24 pi_selb25 pi_selb26 pi_selb27 pi_selb28 pi_selb29 pi_selb30 pi_selb31
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7 trim_a8 trim_a9 trim_a10 trim_a11
+ trim_a12 trim_a13 trim_a14 trim_a15 trim_a16 trim_a17 trim_a18 trim_a19 trim_a20 trim_a21 trim_a22
+ trim_a23 trim_a24 trim_a25 trim_a26 trim_a27 trim_a28 trim_a29 trim_a30 trim_a31 trim_a32 trim_a33
+ trim_a34 trim_a35 trim_a36 trim_a37 trim_a38 trim_a39 trim_a40 trim_a41 trim_a42 trim_a43 trim_a44
+ trim_a45 trim_a46 trim_a47 trim_a48 trim_a49 trim_a50 trim_a51 trim_a52 trim_a53 trim_a54 trim_a55
+ trim_a56 trim_a57 trim_a58 trim_a59 trim_a60 trim_a61 trim_a62 trim_a63 trim_a64 trim_a65 trim_a66
+ trim_a67 trim_a68 trim_a69 trim_a70 trim_a71 trim_a72 trim_a73 trim_a74 trim_a75 trim_a76 trim_a77
+ trim_a78 trim_a79 trim_a80 trim_a81 trim_a82 trim_a83 trim_a84 trim_a85 trim_a86 trim_a87 trim_a88
+ trim_a89
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7 trim_b8 trim_b9 trim_b10 trim_b11
+ trim_b12 trim_b13 trim_b14 trim_b15 trim_b16 trim_b17 trim_b18 trim_b19 trim_b20 trim_b21 trim_b22
+ trim_b23 trim_b24 trim_b25 trim_b26 trim_b27 trim_b28 trim_b29 trim_b30 trim_b31 trim_b32 trim_b33
+ trim_b34 trim_b35 trim_b36 trim_b37 trim_b38 trim_b39 trim_b40 trim_b41 trim_b42 trim_b43 trim_b44
+ trim_b45 trim_b46 trim_b47 trim_b48 trim_b49 trim_b50 trim_b51 trim_b52 trim_b53 trim_b54 trim_b55
+ trim_b56 trim_b57 trim_b58 trim_b59 trim_b60 trim_b61 trim_b62 trim_b63 trim_b64 trim_b65 trim_b66
+ trim_b67 trim_b68 trim_b69 trim_b70 trim_b71 trim_b72 trim_b73 trim_b74 trim_b75 trim_b76 trim_b77
+ trim_b78 trim_b79 trim_b80 trim_b81 trim_b82 trim_b83 trim_b84 trim_b85 trim_b86 trim_b87 trim_b88
+ trim_b89
+ therm_a0 therm_a1 therm_a2 therm_a3 therm_a4 therm_a5 therm_a6 therm_a7 therm_a8 therm_a9
+ therm_a10 therm_a11 therm_a12 therm_a13 therm_a14
+ therm_b0 therm_b1 therm_b2 therm_b3 therm_b4 therm_b5 therm_b6 therm_b7 therm_b8 therm_b9
+ therm_b10 therm_b11 therm_b12 therm_b13 therm_b14
+ clk_adc avdd vss

* the supply net is avdd because ngspice turns a node that shares the name of .param vdd
* into that parameter on instance lines of more than about a hundred nodes

* pad and equaliser
xterm padp padn vcm avdd vss rx_termination
xbias ibias_ctle ibias_pi en avdd vss bias
xctle padp padn eqp eqn ibias_ctle en avdd vss ctle
ceq_p eqp vss {c_wire_ctle_out}
ceq_n eqn vss {c_wire_ctle_out}

* sampling clock
xpi ckip ckin ckqp ckqn pi_sign0 pi_sign1 pi_signb0 pi_signb1
+ pi_sel0 pi_sel1 pi_sel2 pi_sel3 pi_sel4 pi_sel5 pi_sel6 pi_sel7 pi_sel8 pi_sel9 pi_sel10
+ pi_sel11 pi_sel12 pi_sel13 pi_sel14 pi_sel15 pi_sel16 pi_sel17 pi_sel18 pi_sel19 pi_sel20 pi_sel21
+ pi_sel22 pi_sel23 pi_sel24 pi_sel25 pi_sel26 pi_sel27 pi_sel28 pi_sel29 pi_sel30 pi_sel31
+ pi_selb0 pi_selb1 pi_selb2 pi_selb3 pi_selb4 pi_selb5 pi_selb6 pi_selb7 pi_selb8 pi_selb9 pi_selb10
+ pi_selb11 pi_selb12 pi_selb13 pi_selb14 pi_selb15 pi_selb16 pi_selb17 pi_selb18 pi_selb19 pi_selb20 pi_selb21
+ pi_selb22 pi_selb23 pi_selb24 pi_selb25 pi_selb26 pi_selb27 pi_selb28 pi_selb29 pi_selb30 pi_selb31
+ pip pin ibias_pi avdd vss phase_interp
cpi_p pip vss {c_wire_pi_out}
cpi_n pin vss {c_wire_pi_out}
xclk pip pin en_a en_b ck_a ckb_a ck_b ckb_b clk_adc avdd vss clock_driver
cck_a ck_a vss {c_wire_clock}
cckb_a ckb_a vss {c_wire_clock}
cck_b ck_b vss {c_wire_clock}
cckb_b ckb_b vss {c_wire_clock}
cclk_adc clk_adc vss {c_wire_comparator_out}

* sub-ADC A samples on the falling edge of ck_a, B on the falling edge of ck_b
* each switch gate holds the other switch open, so one opens before the other closes
xsa_a eqp eqn ck_a ckb_a cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7 trim_a8 trim_a9 trim_a10 trim_a11
+ trim_a12 trim_a13 trim_a14 trim_a15 trim_a16 trim_a17 trim_a18 trim_a19 trim_a20 trim_a21 trim_a22
+ trim_a23 trim_a24 trim_a25 trim_a26 trim_a27 trim_a28 trim_a29 trim_a30 trim_a31 trim_a32 trim_a33
+ trim_a34 trim_a35 trim_a36 trim_a37 trim_a38 trim_a39 trim_a40 trim_a41 trim_a42 trim_a43 trim_a44
+ trim_a45 trim_a46 trim_a47 trim_a48 trim_a49 trim_a50 trim_a51 trim_a52 trim_a53 trim_a54 trim_a55
+ trim_a56 trim_a57 trim_a58 trim_a59 trim_a60 trim_a61 trim_a62 trim_a63 trim_a64 trim_a65 trim_a66
+ trim_a67 trim_a68 trim_a69 trim_a70 trim_a71 trim_a72 trim_a73 trim_a74 trim_a75 trim_a76 trim_a77
+ trim_a78 trim_a79 trim_a80 trim_a81 trim_a82 trim_a83 trim_a84 trim_a85 trim_a86 trim_a87 trim_a88
+ trim_a89
+ therm_a0 therm_a1 therm_a2 therm_a3 therm_a4 therm_a5 therm_a6 therm_a7 therm_a8 therm_a9
+ therm_a10 therm_a11 therm_a12 therm_a13 therm_a14
+ gate_a gate_b avdd vss sub_adc
xsa_b eqp eqn ck_b ckb_b cal
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7 trim_b8 trim_b9 trim_b10 trim_b11
+ trim_b12 trim_b13 trim_b14 trim_b15 trim_b16 trim_b17 trim_b18 trim_b19 trim_b20 trim_b21 trim_b22
+ trim_b23 trim_b24 trim_b25 trim_b26 trim_b27 trim_b28 trim_b29 trim_b30 trim_b31 trim_b32 trim_b33
+ trim_b34 trim_b35 trim_b36 trim_b37 trim_b38 trim_b39 trim_b40 trim_b41 trim_b42 trim_b43 trim_b44
+ trim_b45 trim_b46 trim_b47 trim_b48 trim_b49 trim_b50 trim_b51 trim_b52 trim_b53 trim_b54 trim_b55
+ trim_b56 trim_b57 trim_b58 trim_b59 trim_b60 trim_b61 trim_b62 trim_b63 trim_b64 trim_b65 trim_b66
+ trim_b67 trim_b68 trim_b69 trim_b70 trim_b71 trim_b72 trim_b73 trim_b74 trim_b75 trim_b76 trim_b77
+ trim_b78 trim_b79 trim_b80 trim_b81 trim_b82 trim_b83 trim_b84 trim_b85 trim_b86 trim_b87 trim_b88
+ trim_b89
+ therm_b0 therm_b1 therm_b2 therm_b3 therm_b4 therm_b5 therm_b6 therm_b7 therm_b8 therm_b9
+ therm_b10 therm_b11 therm_b12 therm_b13 therm_b14
+ gate_b gate_a avdd vss sub_adc
.ends rx_afe
