ptat block: PTAT current over temperature, clamp offset, start-up

* SUPPLY
* flat at vdd for the DC sweep; the control block turns it into a 1 us ramp for the start-up run
vsup sup 0 pwl(0 {vdd} 1u {vdd})
rsup sup vdd 10
vss vss 0 0

* CORE AND CLAMP
xptat vdd vss va vb vg vp iph ipl ipt ipd ipb ipe ips ptat
xclamp vdd vss vb va vg ipb clamp_amp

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
save v(vdd) v(sup) i(vmc) v(va) v(vb)

* TEMPERATURE SWEEP
* With this optran the first point is a 40 us power-up transient and later points start from
* the previous one; two lead-in points below -40 C leave margin for that first settling.
dc temp -42 150 1
let ip = 2 * i(vmc)
let vab = v(va) - v(vb)
let vfin = v(sup)[0]
let ip_m40 = -1
let ip_27 = -1
let ip_150 = -1
let vos = -1e3
meas dc ip_m40 find ip at=-40
meas dc ip_27 find ip at=27
meas dc ip_150 find ip at=150
meas dc vos find vab at=27
if ip_m40 > 0
  let ip_m40_ua = ip_m40 * 1e6
  echo "ip_m40_ua = $&ip_m40_ua"
end
if ip_27 > 0
  let ip_27_ua = ip_27 * 1e6
  echo "ip_27_ua = $&ip_27_ua"
end
if ip_150 > 0
  let ip_150_ua = ip_150 * 1e6
  echo "ip_150_ua = $&ip_150_ua"
end
if vos > -1e3
  let va_vb_mv = vos * 1e3
  echo "va_vb_mv = $&va_vb_mv"
end

* START-UP
alter @vsup[pwl] = [ 0 0 1u $&vfin ]
tran 10n 40u uic
let ip = 2 * i(vmc)
let npt = length(ip)
let ipf = ip[npt - 1]
let vend = v(sup)[npt - 1]
let err = abs(ip - ipf) / abs(ipf)
let t90 = -1
let tsettle = -1
meas tran t90 when v(vdd)=0.9*vend rise=1
meas tran tsettle when err=0.01 cross=last
if ipf > 0
  let ip_end_ua = ipf * 1e6
  echo "ip_end_ua = $&ip_end_ua"
end
if t90 > 0 and tsettle > 0
  let settle_us = (tsettle - t90) * 1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
