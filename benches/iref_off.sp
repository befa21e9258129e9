nentsd iref_off: no reference current, the output must stay off
.param rsel={range_hi} iref_a=0
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
tran 50n 20u 0 200n
meas tran ileak_min min i(vled) from=10u to=20u
let iled_ua = -1e6*ileak_min
echo "iled_ua = $&iled_ua"
.endc
.end
