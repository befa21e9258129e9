nentsd trip_hold: comparator tripped inside the hysteresis band, then IREF interrupted for 10 us
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc
* 10 uA out of the ladder top (the IX net) holds the threshold below VP for the first 20 us
ihold xdut.ix 0 pwl(0 10u 20u 10u 20.1u 0)

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
alter @iref[pwl] = [ 0 10e-6 40e-6 10e-6 40.1e-6 0 50e-6 0 50.1e-6 10e-6 1 10e-6 ]
* 20 ns max step: the state latch flipped inside one step of 200, 100 or 50 ns at a decision edge
* while frozen, at 102-105 C, and held at 20 ns and 10 ns (doc/failures.md, time-step study)
tran 50n 90u 0 20n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let iled = -i(vled)
let otp = v(otp)
wrdata trip_hold.dat iled otp
.endc
.end
