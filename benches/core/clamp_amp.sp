clamp_amp alone: open-loop gain and offset at the core's common mode
vsup sup 0 {vdd}
rsup sup vdd 10
vss vss 0 0

* BIAS AND INPUTS
* IB as the core's two PTAT copies deliver it; inputs at the VA/VB level of the core at 27 C
ib vdd ib 2u
rib ib vss 100meg
vcm cm 0 0.6
vin cm inp dc 0 ac 1
rin inp inp_r 1k

* DC FEEDBACK
* OUT returns to INN through 1 Gohm with 1 F to ground, so the amplifier is open loop above 1 nHz
xamp vdd vss inp_r inn out ib clamp_amp
rfb out inn 1g
cfb inn 0 1
cload out 0 20p    $ the gates of the PTAT core's PMOS copies

.control
* Newton: the 1 F feedback capacitor would hold INN at 0 V through a transient operating point
op
let vos_mv = 1e3 * (v(inn) - v(inp_r))
echo "vos_mv = $&vos_mv"
ac dec 10 10 100meg
let gain = db(v(out) / (v(inp_r) - v(inn)))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
.endc
.end
