nentsd otp: shutdown flag over a rising then a falling temperature sweep, 10 mA range
.param rsel=1 iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 20u 0
set wr_singlescale
set wr_vecnames
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
dc temp -40 150 0.5
let otp = v(otp)
wrdata otp_up.dat otp
dc temp 150 -40 -0.5
let otp = v(otp)
wrdata otp_down.dat otp
.endc
.end
