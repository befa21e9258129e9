nentsd loop: error-loop gain at the output gate, Tian probe between err_amp and the gate switches
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/probed.inc
* hot rows sit inside the hysteresis band: start in the derating, not tripped, state
.nodeset v(OTP)=0

.control
optran 0 0 0 2u 40u 0
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(vp)"
alter vinj acmag=1
ac dec 20 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let vxre = real(ac1.v(gatea))
let vxim = imag(ac1.v(gatea))
let vyre = real(ac1.v(gate))
let vyim = imag(ac1.v(gate))
let ire = real(i(vinj))
let iim = imag(i(vinj))
set wr_singlescale
set wr_vecnames
wrdata loop.dat vxre vxim vyre vyim ire iim
.endc
.end
