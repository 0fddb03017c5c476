CTLE small-signal response with the sampler load
.param wire=2

vsup vdd 0 {vdd}
ven en 0 {vdd}

* differential source, 50 ohm a side, AC coupled as on the board
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p couple_p 50
rsrc_n src_n couple_n 50
ccouple_p couple_p padp 10n
ccouple_n couple_n padn 10n

xterm padp padn vcm vdd 0 rx_termination
xbias ibias_ctle ibias_pi en vdd 0 bias

* interpolator bias input
npi_diode ibias_pi ibias_pi 0 0 nmos_lvt l=20n nfin=8

xctle padp padn outp outn ibias_ctle en vdd 0 ctle

* both track-and-holds in track, with the output and hold wires
* the 15 comparator inputs on each hold node are taken as 6 fF (0.4 fF each)
vck ck 0 {vdd}
vckb ckb 0 0
vcal cal 0 0
* both in track, which loads the equaliser more than the chip, where one tracks at a time,
* so the interlock is held open by a low lock
vref ref_src 0 0.12
rref ref_src ref 1k
xth_a outp outn hold_ap hold_an ck ckb cal
+ cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_a cal vdd 0 track_hold
xth_b outp outn hold_bp hold_bn ck ckb cal
+ cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ gate_b cal vdd 0 track_hold
cwire_p outp 0 {8f*wire*cspread}
cwire_n outn 0 {8f*wire*cspread}
chold_ap hold_ap 0 {5f*wire*cspread}
chold_an hold_an 0 {5f*wire*cspread}
chold_bp hold_bp 0 {5f*wire*cspread}
chold_bn hold_bn 0 {5f*wire*cspread}
ccomparators_ap hold_ap 0 6f
ccomparators_an hold_an 0 6f
ccomparators_bp hold_bp 0 6f
ccomparators_bn hold_bn 0 6f

* output impedance probe, open at DC
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* 10 Gohm on every node, 70 pA at most: at -40 C gmin and source stepping failed with the hold
* nodes and the cal bus held only by off switches, and the transient fallback that took over
* left the bias loop short of settled (Design failures: operating point of the front-end deck benches)
.options rshunt=1e10

.control
set wire_list = ( 1 2 )
foreach wire_value $wire_list
  alterparam wire = $wire_value
  reset

  * transfer from pad to output
  alter vsrc_p ac = 0.5
  alter vsrc_n ac = -0.5
  alter iprobe_p ac = 0
  alter iprobe_n ac = 0
  ac dec 100 10meg 40g
  let gain = mag(v(outp,outn)/v(padp,padn))
  let gain_dc = gain[0]
  if $wire_value = 1
    let dc_gain_db = 20*log10(gain_dc)
    let peaking_db_wire1 = 20*log10(vecmax(gain)/gain_dc)
    print dc_gain_db peaking_db_wire1
  else
    let peaking_db_wire2 = 20*log10(vecmax(gain)/gain_dc)
    print peaking_db_wire2
  end

  * output pole from the differential output impedance
  alter vsrc_p ac = 0
  alter vsrc_n ac = 0
  alter iprobe_p ac = 0.5
  alter iprobe_n ac = -0.5
  ac dec 100 10meg 40g
  let impedance = mag(v(outp,outn))
  let target = impedance[0]/sqrt(2)
  let points = length(impedance)
  let k = 1
  let pole = -1
  while k < points
    if impedance[k] < target
      let f_low = real(frequency[k-1])
      let f_high = real(frequency[k])
      let z_low = impedance[k-1]
      let z_high = impedance[k]
      let pole = (f_low + (f_high - f_low)*(z_low - target)/(z_low - z_high))/1e9
      break
    end
    let k = k + 1
  end
  if $wire_value = 1
    let pole_ghz_wire1 = pole
    print pole_ghz_wire1
  else
    let pole_ghz_wire2 = pole
    print pole_ghz_wire2
  end
end
echo ctle_ac_complete
.endc
.end
