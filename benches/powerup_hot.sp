nentsd powerup_hot: VDD ramped from 0 in 10 us and in 200 us with IREF present, above the trip
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 dc 0 pwl(0 0 10u {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames

* 10 US RAMP
tran 50n 50u 0 200n
let iled = -i(vled)
let otp = v(otp)
wrdata powerup_fast.dat iled otp

* 200 US RAMP
let vfull = v(vdd)[length(v(vdd)) - 1]
alter @vsup[pwl] = [ 0 0 200e-6 $&vfull 1 $&vfull ]
tran 100n 240u 0 200n
let iled = -i(vled)
let otp = v(otp)
wrdata powerup_slow.dat iled otp
.endc
.end
