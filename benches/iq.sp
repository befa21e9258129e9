nentsd iq: control supply current, settled, 10 mA range
.param rsel=1 iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
tran 50n 40u 0 200n
meas tran iq avg i(vsup) from=20u to=40u
let iq_ua = -1e6*iq
echo "iq_ua = $&iq_ua"
.endc
.end
