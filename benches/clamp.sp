clamp loop: PTAT core and clamp amplifier, Tian probe at VG

* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 10
vss vss 0 0

* CORE AND CLAMP
* The probe sits between the clamp output and the VG net: vinj in series, iinj into the VG side.
xptat vdd vss va vb vg vp iph ipl ipt ipd ipb ipe ips ptat
xclamp vdd vss vb va out ipb clamp_amp
vinj vg out dc 0 ac 0
iinj 0 vg dc 0 ac 0

* LOADS
* resistors put each copy near 0.6 V at 27 C, as the receivers do
rlh iph vss 200k
rll ipl vss 300k
vmc ipt ipt_m 0
rlt ipt_m vss 300k    $ two units: Ip / 2
rld ipd vss 300k
rle ipe vss 300k
rls ips vss 1.2meg

.control
optran 0 0 0 2u 40u 0
save v(vg) v(out) v(va) v(vb) i(vinj) i(vmc)

* OPERATING POINT
* With this optran every operating point is a 40 us power-up transient, not a Newton solution,
* so the loop is judged only where the clamp has settled: |VA - VB| below 2 mV, Ip above 1 uA.
op
let vos_mv = (v(va) - v(vb)) * 1e3
let ip_ua = 2 * i(vmc) * 1e6
let settled = 0
if abs(vos_mv) < 2 and ip_ua > 1
  let settled = 1
end
echo "operating point: va-vb $&vos_mv mV, ip $&ip_ua uA"

* VOLTAGE INJECTION
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 100meg
let tv = -v(out) / v(vg)

* CURRENT INJECTION
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = i(vinj) / (1 - i(vinj))

* LOOP GAIN
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = abs(tloop)
let tph = 180 * cph(tloop) / pi
let ugf = -1
let phu = 1e3
meas ac ugf when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
if op1.settled > 0 and ugf > 0 and phu < 1e3
  let pm_deg = 180 + phu
  let ugf_hz = ugf
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
end
.endc
.end
