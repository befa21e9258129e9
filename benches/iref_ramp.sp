nentsd iref_ramp: IREF rising from 0 to 10 uA over 100 us, against IREF present from the start
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
* 200 ns max step in both transients: the figures are the same at 100 ns and 50 ns (time-step study)

* IREF PRESENT FROM THE START
tran 50n 20u 0 200n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let iled = -i(vled)
let otp = v(otp)
wrdata iref_ramp_ref.dat iled otp

* IREF RAMP
* the operating point is a power-up at the time-zero values, so VDD starts with IREF absent
alter @iref[pwl] = [ 0 0 100e-6 10e-6 1 10e-6 ]
tran 50n 140u 0 200n
let iled = -i(vled)
let otp = v(otp)
wrdata iref_ramp.dat iled otp
.endc
.end
