nentsd powerup_hot: VDD ramped from 0 in 10 us with IREF present, above the trip
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 dc 0 pwl(0 0 10u {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
* uic: every node starts at 0 V with VDD, unpowered; an operating point at VDD = 0 took minutes
* at 140 C (typical and fast corners)
* 100 ns max step: the peak is within 1 % of its value at 50 ns and 25 ns, and 4 % low at 200 ns
* (time-step study)
tran 50n 50u 0 100n uic
let iled = -i(vled)
let otp = v(otp)
wrdata powerup_fast.dat iled otp
.endc
.end
