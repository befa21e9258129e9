nentsd model reference: the whole circuit over a rising temperature sweep, 10 mA range
* The reference that the model is compared with: the LED current from -40 C and the trip. The
* grid is that of the otp and derate benches (0.5 C) above 110 C, where derating is steep and the
* trip lies, and every 2.5 C below.
.param rsel=1 iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
save i(vled) v(otp)
dc temp -40 110 2.5
let iled = -i(vled)
let otp = v(otp)
wrdata whole_low.dat iled otp
dc temp 110.5 150 0.5
let iled = -i(vled)
let otp = v(otp)
wrdata whole_high.dat iled otp
.endc
.end
