nentsd startup: PTAT core after a 1 us supply ramp, against the state reached with the core forced on and the start-up leg held off
.param rsel=1 iref_a=10u
vsup vdd_s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc
* reference run only: the start-up leg held off through 1 kohm, and the core started from outside
* for 2 us by biasing the clamp and lifting VA above VB
vleg legoff 0 0
rleg xdut.xptat.xs legoff 1k
ikick 0 xdut.ipb dc 0 pwl(0 2u 2u 2u 2.1u 0)
ilift 0 xdut.va dc 0 pwl(0 0.5u 2u 0.5u 2.1u 0)

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
* VP is the PTAT copy IPC on Rp, so it settles exactly as Ip does
tran 10n 40u
let ip = v(xdut.vp)[length(v(xdut.vp)) - 1]
let vfull = v(vdd)[length(v(vdd)) - 1]
wrdata startup_ref.dat ip
alter @vsup[pwl] = [ 0 0 1e-6 $&vfull ]
alter @ikick[pwl] = [ 0 0 1 0 ]
alter @ilift[pwl] = [ 0 0 1 0 ]
alter rleg 1e15
tran 10n 40u
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let supply = v(vdd)
let ip = v(xdut.vp)
wrdata startup.dat supply ip
.endc
.end
