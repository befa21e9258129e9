derate block: Iex out of ISUB against VP, with VON held at 0.70 V
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ib 2u
xdut vdd vss vp von ib isub derate
vsub isub_m 0 1.2
vam isub isub_m 0
von von 0 0.70
vp vp 0 dc 0.70 ac 1

.control
optran 0 0 0 2u 40u 0
dc vp 0.6 0.9 0.005
let iex = -i(vam)
let x = v(xdut.x)
print v(vp) x v(xdut.vonb) iex
meas dc i50 find iex when v(vp)=0.75
meas dc i100 find iex when v(vp)=0.80
* ISUB copies Iex 1:1, so the slope of ISUB against VP is 1/Rdeg
let rdeg_eff = 1e-3*0.05/abs(i100 - i50)
echo "rdeg_eff_kohm = $&rdeg_eff"
.endc
.end
