ptat cell alone: VP at the balance point of the core, against (20/3) (kT/q) ln 24

* SUPPLY AND GATE DRIVE
* no amplifier: a bench source drives VG through a resistor and is swept; the core balances
* where VA = VB, and there VP = Ip Rp = (20/3) (kT/q) ln 24 if the pnp pair is ideal
vsup sup 0 {vdd}
rsup sup vdd 10
vss vss 0 0
vgs gs 0 0
rgs gs vg 10k

xdut vdd vss va vb vg vp iph ipl ipt ipd ipb ipe ips ptat

* LOADS
* resistors put each copy near 0.6 V at 27 C, as the receivers do
rlh iph vss 200k    $ three units: 3 Ip / 4
rll ipl vss 300k    $ two units: Ip / 2
rlt ipt vss 300k    $ two units: Ip / 2
rld ipd vss 300k
rlb ipb vss 300k
rle ipe vss 300k
rls ips vss 1.2meg  $ two in series: Ip / 8

* the simulation temperature as a node voltage, in C
btemp tc 0 v=temper
rtemp tc 0 1meg

.control
save v(va) v(vb) v(vp) v(tc)
* from full drive (VG at 0) up past the highest supply: the first rise of VA - VB is the balance with
* the core conducting; the later one near VG = VDD is the zero-current state
dc vgs 0 2 1m
let vab = v(va) - v(vb)
let vgb = -1
let vpb = -1
meas dc vgb when vab=0 rise=1
if vgb > 0
  meas dc vpb find v(vp) when vab=0 rise=1
end
if vpb > 0
  let tk = v(tc)[0] + 273.15
  let vt = 1.380649e-23 * tk / 1.602176634e-19
  let vp_ideal = 20 / 3 * vt * ln(24)
  let vp_mv = vpb * 1e3
  let vp_ratio = vpb / vp_ideal
  echo "vp_mv = $&vp_mv"
  echo "vp_ratio = $&vp_ratio"
end
.endc
.end
