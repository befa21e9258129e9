nentsd startup: PTAT core after a 1 us supply ramp, against the state reached with the core forced on
.param rsel=1 iref_a=10u
vsup vdd_s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc
* reference run only: pulls the PMOS gates down for 2 us, whatever the start-up leg does
ikick xdut.vg 0 dc 0 pwl(0 5u 2u 5u 2.1u 0)

.control
optran 0 0 0 100n 10u 0
set wr_singlescale
set wr_vecnames
* VP is the PTAT copy IPC on Rp, so it settles exactly as Ip does
tran 10n 40u
let ip = v(xdut.vp)[length(v(xdut.vp)) - 1]
let vfull = v(vdd)[length(v(vdd)) - 1]
wrdata startup_dc.dat ip
alter @vsup[pwl] = [ 0 0 1e-6 $&vfull ]
alter @ikick[pwl] = [ 0 0 1 0 ]
tran 10n 40u
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let supply = v(vdd)
let ip = v(xdut.vp)
wrdata startup.dat supply ip
.endc
.end
