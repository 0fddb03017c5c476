ref_ladder levels, current, kickback and the calibration path to each tap pair

.param wire=2
.param cm=0.12 full=0.075

* supplies, one a ladder so that each current is read alone
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddk vddk 0 {vdd}
vss vss 0 0

xlad pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14
+ vdda vss ref_ladder
xcal pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 pc8 pc9 pc10 pc11 pc12 pc13 pc14
+ nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 nc9 nc10 nc11 nc12 nc13 nc14
+ vddc vss ref_ladder

* a T/H in cal on the second ladder, cal_sel stepping from tap pair 0 to 14 a ns at a time
* with full scale held at its input through the equaliser's 300 ohm, and the clocks at rest
vcal cal 0 {vdd}
vck ck 0 {vdd}
vlock lock 0 0
vinp srcp 0 {cm+full}
vinn srcn 0 {cm-full}
rsp srcp inp 300
rsn srcn inn 300
cinp inp 0 {8f*wire*cspread}
cinn inn 0 {8f*wire*cspread}
vsel0 sel_src0 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vsel1 sel_src1 0 pulse(0 {vdd} 1n 20p 20p 980p 100n)
vsel2 sel_src2 0 pulse(0 {vdd} 2n 20p 20p 980p 100n)
vsel3 sel_src3 0 pulse(0 {vdd} 3n 20p 20p 980p 100n)
vsel4 sel_src4 0 pulse(0 {vdd} 4n 20p 20p 980p 100n)
vsel5 sel_src5 0 pulse(0 {vdd} 5n 20p 20p 980p 100n)
vsel6 sel_src6 0 pulse(0 {vdd} 6n 20p 20p 980p 100n)
vsel7 sel_src7 0 pulse(0 {vdd} 7n 20p 20p 980p 100n)
vsel8 sel_src8 0 pulse(0 {vdd} 8n 20p 20p 980p 100n)
vsel9 sel_src9 0 pulse(0 {vdd} 9n 20p 20p 980p 100n)
vsel10 sel_src10 0 pulse(0 {vdd} 10n 20p 20p 980p 100n)
vsel11 sel_src11 0 pulse(0 {vdd} 11n 20p 20p 980p 100n)
vsel12 sel_src12 0 pulse(0 {vdd} 12n 20p 20p 980p 100n)
vsel13 sel_src13 0 pulse(0 {vdd} 13n 20p 20p 980p 100n)
vsel14 sel_src14 0 pulse(0 {vdd} 14n 20p 20p 980p 100n)
rsel0 sel_src0 sel0 1k
rsel1 sel_src1 sel1 1k
rsel2 sel_src2 sel2 1k
rsel3 sel_src3 sel3 1k
rsel4 sel_src4 sel4 1k
rsel5 sel_src5 sel5 1k
rsel6 sel_src6 sel6 1k
rsel7 sel_src7 sel7 1k
rsel8 sel_src8 sel8 1k
rsel9 sel_src9 sel9 1k
rsel10 sel_src10 sel10 1k
rsel11 sel_src11 sel11 1k
rsel12 sel_src12 sel12 1k
rsel13 sel_src13 sel13 1k
rsel14 sel_src14 sel14 1k
xth inp inn holdp holdn ck ck cal
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 pc8 pc9 pc10 pc11 pc12 pc13 pc14
+ nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 nc9 nc10 nc11 nc12 nc13 nc14
+ gate lock vddc vss track_hold
* hold wire, and 15 comparator inputs taken as 0.3 fF each
chp holdp 0 {5f*wire*cspread+4.5f}
chn holdn 0 {5f*wire*cspread+4.5f}

* comparator reference inputs, about 0.3 fF each, and their kickback
* a comparator kicks 0.1 fC on each clock edge, half into each of its two reference inputs
vclk clk 0 pulse(0 {vdd} 200p 20p 20p 380p 100n)
Nkick_n kick clk vss vss nmos_lvt l=20n nfin=8
Nkick_p kick clk vddk vddk pmos_lvt l=20n nfin=8
ck_pa0 kick pa0 {0.05f/vdd}
cin_pa0 pa0 0 0.3f
ck_pa1 kick pa1 {0.05f/vdd}
cin_pa1 pa1 0 0.3f
ck_pa2 kick pa2 {0.05f/vdd}
cin_pa2 pa2 0 0.3f
ck_pa3 kick pa3 {0.05f/vdd}
cin_pa3 pa3 0 0.3f
ck_pa4 kick pa4 {0.05f/vdd}
cin_pa4 pa4 0 0.3f
ck_pa5 kick pa5 {0.05f/vdd}
cin_pa5 pa5 0 0.3f
ck_pa6 kick pa6 {0.05f/vdd}
cin_pa6 pa6 0 0.3f
ck_pa7 kick pa7 {0.05f/vdd}
cin_pa7 pa7 0 0.3f
ck_pa8 kick pa8 {0.05f/vdd}
cin_pa8 pa8 0 0.3f
ck_pa9 kick pa9 {0.05f/vdd}
cin_pa9 pa9 0 0.3f
ck_pa10 kick pa10 {0.05f/vdd}
cin_pa10 pa10 0 0.3f
ck_pa11 kick pa11 {0.05f/vdd}
cin_pa11 pa11 0 0.3f
ck_pa12 kick pa12 {0.05f/vdd}
cin_pa12 pa12 0 0.3f
ck_pa13 kick pa13 {0.05f/vdd}
cin_pa13 pa13 0 0.3f
ck_pa14 kick pa14 {0.05f/vdd}
cin_pa14 pa14 0 0.3f
ck_na0 kick na0 {0.05f/vdd}
cin_na0 na0 0 0.3f
ck_na1 kick na1 {0.05f/vdd}
cin_na1 na1 0 0.3f
ck_na2 kick na2 {0.05f/vdd}
cin_na2 na2 0 0.3f
ck_na3 kick na3 {0.05f/vdd}
cin_na3 na3 0 0.3f
ck_na4 kick na4 {0.05f/vdd}
cin_na4 na4 0 0.3f
ck_na5 kick na5 {0.05f/vdd}
cin_na5 na5 0 0.3f
ck_na6 kick na6 {0.05f/vdd}
cin_na6 na6 0 0.3f
ck_na7 kick na7 {0.05f/vdd}
cin_na7 na7 0 0.3f
ck_na8 kick na8 {0.05f/vdd}
cin_na8 na8 0 0.3f
ck_na9 kick na9 {0.05f/vdd}
cin_na9 na9 0 0.3f
ck_na10 kick na10 {0.05f/vdd}
cin_na10 na10 0 0.3f
ck_na11 kick na11 {0.05f/vdd}
cin_na11 na11 0 0.3f
ck_na12 kick na12 {0.05f/vdd}
cin_na12 na12 0 0.3f
ck_na13 kick na13 {0.05f/vdd}
cin_na13 na13 0 0.3f
ck_na14 kick na14 {0.05f/vdd}
cin_na14 na14 0 0.3f
cin_pc0 pc0 0 0.3f
cin_pc1 pc1 0 0.3f
cin_pc2 pc2 0 0.3f
cin_pc3 pc3 0 0.3f
cin_pc4 pc4 0 0.3f
cin_pc5 pc5 0 0.3f
cin_pc6 pc6 0 0.3f
cin_pc7 pc7 0 0.3f
cin_pc8 pc8 0 0.3f
cin_pc9 pc9 0 0.3f
cin_pc10 pc10 0 0.3f
cin_pc11 pc11 0 0.3f
cin_pc12 pc12 0 0.3f
cin_pc13 pc13 0 0.3f
cin_pc14 pc14 0 0.3f
cin_nc0 nc0 0 0.3f
cin_nc1 nc1 0 0.3f
cin_nc2 nc2 0 0.3f
cin_nc3 nc3 0 0.3f
cin_nc4 nc4 0 0.3f
cin_nc5 nc5 0 0.3f
cin_nc6 nc6 0 0.3f
cin_nc7 nc7 0 0.3f
cin_nc8 nc8 0 0.3f
cin_nc9 nc9 0 0.3f
cin_nc10 nc10 0 0.3f
cin_nc11 nc11 0 0.3f
cin_nc12 nc12 0 0.3f
cin_nc13 nc13 0 0.3f
cin_nc14 nc14 0 0.3f

.control
tran 0.5p 15n
linearize
* index 380 is 190 ps, before the first kick, and 1180 is 590 ps, before the second
let before = 380
let between = 1180

* static figures
let current_normal = -vdda#branch[before]
let current_cal = -vddc#branch[before]
let current_ma = 500*(current_normal+current_cal+abs(current_normal-current_cal))
let cm_v = v(pa7)[before]
let level = 0
let k = 0
foreach node pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14
  let error = abs(v($node)[before] - cm_v - (k-7)*0.01)
  let level = (level+error+abs(level-error))/2
  let k = k + 1
end
let k = 0
foreach node na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14
  let error = abs(v($node)[before] - cm_v + (k-7)*0.01)
  let level = (level+error+abs(level-error))/2
  let k = k + 1
end
let level_error_mv = 1000*level

* calibration path, the hold-node difference against tap pair k at the end of each 1 ns select
* window, and the last time in the window that it is 0.5 mV or more away
let vhold = v(holdp)-v(holdn)
let tap_error = 0
let settle = 0
let k = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let error = vhold - v(pc$index) + v(nc$index)
  let at_end = abs(error[(k+1)*2000-4])
  let tap_error = (tap_error+at_end+abs(tap_error-at_end))/2
  let window = (time gt k*1n) * (time lt (k+1)*1n)
  let late = vecmax((abs(error) ge 0.5m) * window * time) - k*1n
  let settle = (settle+late+abs(settle-late))/2
  let k = k + 1
end
let cal_tap_error_mv = 1000*tap_error
let cal_settle_ps = 1e12*settle

* kickback, last time each threshold (refp-refn) and each tap is more than 0.1 LSB off
* its static value after each clock edge
let fall_window = (time gt 200p) * (time lt 600p)
let rise_window = (time gt 600p) * (time lt 1000p)
let recovery = 0
let peak = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let threshold = v(pa$index) - v(na$index)
  let first = abs(threshold - threshold[before]) * fall_window
  let second = abs(threshold - threshold[between]) * rise_window
  let late_fall = vecmax((first gt 2m) * time) - 210p
  let late_rise = vecmax((second gt 2m) * time) - 610p
  let late = (late_fall+late_rise+abs(late_fall-late_rise))/2
  let recovery = (recovery+late+abs(recovery-late))/2
  let size = vecmax(first+second)
  let peak = (peak+size+abs(peak-size))/2
end
let recovery_ps = 1e12*recovery
let kick_mv = 1000*peak
* a kick too small to see voids the figure
if peak < 4m
  let recovery_ps = 1000
end
let recovery = 0
let peak = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let first = abs(v(pa$index) - v(pa$index)[before]) * fall_window
  let second = abs(v(pa$index) - v(pa$index)[between]) * rise_window
  let late_fall = vecmax((first gt 2m) * time) - 210p
  let late_rise = vecmax((second gt 2m) * time) - 610p
  let late = (late_fall+late_rise+abs(late_fall-late_rise))/2
  let recovery = (recovery+late+abs(recovery-late))/2
  let size = vecmax(first+second)
  let peak = (peak+size+abs(peak-size))/2
end
let tap_recovery_ps = 1e12*recovery
let tap_kick_mv = 1000*peak
print current_ma cm_v level_error_mv recovery_ps kick_mv tap_recovery_ps tap_kick_mv
print cal_tap_error_mv cal_settle_ps
echo ref_ladder bench complete
.endc
.end
