nentsd powerup_slow: VDD ramped from 0 in 200 us with IREF present, above the trip
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 dc 0 pwl(0 0 200u {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
* uic: every node starts at 0 V with VDD, unpowered; an operating point at VDD = 0 took minutes
* at 140 C (typical and fast corners)
* 200 ns max step: the figures are the same at 100 ns and 50 ns (time-step study)
tran 100n 240u 0 200n uic
let iled = -i(vled)
let otp = v(otp)
wrdata powerup_slow.dat iled otp
.endc
.end
