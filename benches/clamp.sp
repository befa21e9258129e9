clamp loop: PTAT core and clamp amplifier, Tian probe at VG

* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 10
vss vss 0 0

* CORE AND CLAMP
* The probe sits between the clamp output and the VG net: vinj in series, iinj into the VG side.
xptat vdd vss va vb vg ipc iph ipt ipd ipb ipe ips ptat
xclamp vdd vss vb va out ipb clamp_amp
vinj vg out dc 0 ac 0
iinj 0 vg dc 0 ac 0

* LOADS
* resistors put each copy near 0.6 V at 27 C, as the receivers do
rlc ipc vss 150k
rlh iph vss 120k
rlt ipt vss 300k
rld ipd vss 300k
rle ipe vss 300k
rls ips vss 1.2meg

.nodeset v(vg)=0.55 v(out)=0.55 v(va)=0.7 v(vb)=0.7

.control
optran 0 0 0 100n 10u 0
save v(vg) v(out) i(vinj)

* VOLTAGE INJECTION
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 100meg
let tv = -v(out) / v(vg)

* CURRENT INJECTION
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))

* LOOP GAIN
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = abs(tloop)
let tph = 180 * cph(tloop) / pi
let ugf = -1
let phu = 1e3
meas ac ugf when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
if ugf > 0 and phu < 1e3
  let pm_deg = 180 + phu
  let ugf_hz = ugf
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
end
let t0 = tmag[0]
echo "dc loop gain: $&t0"
.endc
.end
