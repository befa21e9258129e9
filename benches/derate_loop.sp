nentsd derate_loop: the VON buffer and the VP follower of the derating block, in the whole circuit
.param rsel=1 iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/probed.inc
* AC test currents into the inputs of the two followers
ivon 0 VON dc 0 ac 0
ivp 0 VP dc 0 ac 0
.nodeset v(OTP)=0

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(vp)"
alter ivon acmag=1
ac dec 20 10 1g
let hre = real(v(xder.vonb)/v(von))
let him = imag(v(xder.vonb)/v(von))
wrdata derate_loop_buffer.dat hre him
alter ivon acmag=0
alter ivp acmag=1
ac dec 20 10 1g
let hre = real(v(xder.x)/v(vp))
let him = imag(v(xder.x)/v(vp))
wrdata derate_loop_follower.dat hre him
.endc
.end
