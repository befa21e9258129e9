nentsd iref_late: IREF arriving 20 us after VDD, and IREF interrupted for 10 us, against IREF present throughout
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames

* IREF PRESENT THROUGHOUT
tran 20n 120u 0 200n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let vp0 = v(xdut.vp)[0]
echo "vp_start = $&vp0"
let iled = -i(vled)
let otp = v(otp)
wrdata iref_ref.dat iled otp

* IREF 20 US LATE
* the operating point is a power-up at the time-zero values, so VDD starts with IREF absent
alter @iref[pwl] = [ 0 0 20e-6 0 21e-6 10e-6 1 10e-6 ]
tran 20n 120u 0 200n
let iled = -i(vled)
let otp = v(otp)
wrdata iref_late.dat iled otp

* IREF INTERRUPTED FOR 10 US
alter @iref[pwl] = [ 0 10e-6 40e-6 10e-6 41e-6 0 50e-6 0 51e-6 10e-6 1 10e-6 ]
tran 20n 120u 0 200n
let iled = -i(vled)
let otp = v(otp)
wrdata iref_gap.dat iled otp
.endc
.end
