nentsd restart: comparator held tripped by pulling its threshold node for 20 us, then let go
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc
* 10 uA out of the ladder top (the IX net) holds VTH below VP
ihold xdut.ix 0 pwl(0 10u 20u 10u 20.1u 0)

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
tran 10n 80u 0 100n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let vp0 = v(xdut.vp)[0]
echo "vp_start = $&vp0"
let iled = -i(vled)
let otp = v(otp)
wrdata restart.dat iled otp
.endc
.end
