nentsd derate: rising temperature sweep from 27 C to 150 C
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 20u 0
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
dc temp 27 150 0.5
let iled = -i(vled)
let otp = v(otp)
set wr_singlescale
set wr_vecnames
wrdata derate.dat iled otp
.endc
.end
