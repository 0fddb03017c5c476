Differential return loss at the ball
.param wire=2

vsup vdd 0 {vdd}
ven en 0 {vdd}

* 100 ohm differential port, AC coupled as on the board
vport_p port_p 0 dc 0 ac 0.5
vport_n port_n 0 dc 0 ac -0.5
rport_p port_p couple_p 50
rport_n port_n couple_n 50
ccouple_p couple_p ballp 10n
ccouple_n couple_n balln 10n

* package, fixed
cpackage_p ballp 0 110f
cpackage_n balln 0 110f

xterm ballp balln vcm vdd 0 rx_termination
xbias ibias_ctle ibias_pi en vdd 0 bias

* interpolator bias input
npi_diode ibias_pi ibias_pi 0 0 nmos_lvt l=20n nfin=8

xctle ballp balln outp outn ibias_ctle en vdd 0 ctle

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

* 10 Gohm on every node, 70 pA at most: at -40 C gmin and source stepping failed with the hold
* nodes and the cal bus held only by off switches, and the transient fallback that took over
* left the bias loop short of settled (Design failures: operating point of the front-end deck benches)
.options rshunt=1e10

.control
ac lin 400 10meg 4g
let current = (v(port_p) - v(couple_p))/50
let impedance = v(ballp, balln)/current
let reflection = (impedance - 100)/(impedance + 100)
let loss = -20*log10(mag(reflection))
let return_loss_db = vecmin(loss)
print return_loss_db
echo input_complete
.endc
.end
