nentsd supply_step: VDD stepped on with IREF present close under the trip, against a 10 us ramp
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 dc 0 pwl(0 0 10u {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
* 200 ns max step in both transients: the figures are the same at 100 ns and 50 ns (time-step study)

* 10 US RAMP
tran 50n 60u 0 200n
let iled = -i(vled)
let otp = v(otp)
wrdata supply_ramp.dat iled otp

* STEP IN 10 NS
let vfull = v(vdd)[length(v(vdd)) - 1]
alter @vsup[pwl] = [ 0 0 1e-6 0 1.01e-6 $&vfull 1 $&vfull ]
tran 50n 60u 0 200n
let iled = -i(vled)
let otp = v(otp)
wrdata supply_step.dat iled otp
.endc
.end
