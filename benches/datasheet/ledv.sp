nentsd ledv: LED current against the LED pin voltage from 0 V to 3.6 V, and the dropout knee
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
save i(vled) v(led) v(otp)
* the LED supply in 20 mV steps, to 3.64 V so that the pin (1 ohm x ILED below it) reaches 3.6 V
dc vled 0 3.64 0.02
let iled = -i(vled)
let vpin = v(led)
let otp = v(otp)
set wr_singlescale
set wr_vecnames
wrdata ledv.dat vpin iled otp
* every figure is read at the pin voltage, not at the supply
meas dc i1v0 find iled when vpin=1.0
meas dc i2v0 find iled when vpin=2.0
meas dc i3v6 find iled when vpin=3.6
meas dc s1v0 find v-sweep when vpin=1.0
meas dc s3v6 find v-sweep when vpin=3.6
meas dc imax max iled from=$&s1v0 to=$&s3v6
meas dc imin min iled from=$&s1v0 to=$&s3v6
meas dc otpmax max otp
let i1v0_ma = 1e3*i1v0
let i2v0_ma = 1e3*i2v0
let i3v6_ma = 1e3*i3v6
echo "i1v0_ma = $&i1v0_ma"
echo "i2v0_ma = $&i2v0_ma"
echo "i3v6_ma = $&i3v6_ma"
* largest departure over the pin range 1.0-3.6 V, ends included, as a share of the 2.0 V current
let hi = max(imax, max(i1v0, i3v6))
let lo = min(imin, min(i1v0, i3v6))
let dev_pct = 100*max(hi - i2v0, i2v0 - lo)/i2v0
echo "dev_pct = $&dev_pct"
* mean slope from 2.0 V to 3.6 V in % a volt: the output conductance as the user sees it
let slope_pct_v = 100*(i3v6 - i2v0)/i2v0/1.6
echo "slope_pct_v = $&slope_pct_v"
* dropout: the lowest pin voltage from which the current stays within 2 % of its 2.0 V value,
* where it last rises through 98 % of that value below 2.0 V
let ilow = 0.98*i2v0
meas dc dropout_v find vpin when iled=ilow cross=last from=0 to=2.0
echo "otp_max_v = $&otpmax"
.endc
.end
