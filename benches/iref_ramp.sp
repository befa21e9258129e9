nentsd iref_ramp: IREF rising from 0 to 10 uA over 100 us, against IREF present from the start
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
* 200 ns max step in both transients: the figures are the same at 100 ns and 50 ns (time-step study;
* the ramp run as a power-up rerun at 100 ns, typical and fast, 124 C: the same to 0.0001 %)

* IREF PRESENT FROM THE START
tran 50n 20u 0 200n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let iled = -i(vled)
let otp = v(otp)
wrdata iref_ramp_ref.dat iled otp

* IREF RAMP
* VDD ramps up in 10 us with IREF absent, from every node at 0 V (uic), and IREF rises over 20-120 us.
* An operating point with IREF absent at 124 C, inside the hysteresis band, can hold the state latch
* either way, since OK is low there: at fast the direct solution gave it set (doc/failures.md)
let vfull = v(vdd)[length(v(vdd)) - 1]
alter @vsup[pwl] = [ 0 0 10e-6 $&vfull 1 $&vfull ]
alter @iref[pwl] = [ 0 0 20e-6 0 120e-6 10e-6 1 10e-6 ]
tran 50n 160u 0 200n uic
let iled = -i(vled)
let otp = v(otp)
wrdata iref_ramp.dat iled otp
.endc
.end
