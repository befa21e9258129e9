supervisor block: OK delay, enable after OK, shutdown on OTP and the trim load hold-off
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}    $ rail for the bench currents

* BENCH CURRENTS
* IREF arrives at 5 us with 10 ns edges; IS (the core's PTAT copy) and the amplifier bias run throughout
iref vbias iref pwl(0 0 5u 0 5.01u 10u)
rref iref 0 100meg
is vbias is dc 0.5u
ib vbias ib dc 2u

* CONTROL PINS
* OTP rises at 40 us and falls at 50 us; TL pulses high for 1 us at 60 us
votp otps 0 pwl(0 0 40u 0 40.01u {vdd} 50u {vdd} 50.01u 0)
rotp otps otp 1k
vtl tls 0 pwl(0 0 60u 0 60.01u {vdd} 61u {vdd} 61.01u 0)
rtl tls tl 1k
vrange rngs 0 {vdd}
rrange rngs range 1k
vtmh tmh 0 0

* DUT
xdut vdd 0 is px det range otp tmh tl isub gate ok rst run lda sel10 sel2 rng rngb en uvg supervisor
vuvg uvg 0 {vdd}    $ VDD above the lockout throughout (blk_uvlo tests the lockout)

* DRIVER AND LOADS
* the mirror feeds IS, PX, DET and ISUB; the sink's switches, FB mux and gate bus and err_amp load the outputs
xmirror vdd 0 iref isub set itr is det px irp irs mirror
vitr itr 0 0.55    $ trim DAC's diode level
xsink vdd 0 pgnd led set fb gate sel10 sel2 rng rngb sink
rret pgnd 0 sky130_fd_pr__res_generic_m4 w=20 l=40
xamp vdd 0 set fb gate ib irp irs en err_amp
vled leds 0 2.0
rled leds led 1
cled led 0 20p
cok ok 0 30f
crst rst 0 30f
clda lda 0 30f

.control
optran 0 0 0 2u 40u 0
save v(det) v(ok) v(sel10) v(gate) v(lda) v(run) v(tl) i(vled)
tran 20n 70u 0 20n
let half = 0.5*v(run)[length(run)-1]
meas tran t_det when v(det)=half rise=1
meas tran t_ok when v(ok)=half rise=1
meas tran t_en when v(sel10)=half rise=1
meas tran t_off when v(sel10)=half fall=1
meas tran t_tl when v(tl)=half fall=1
meas tran t_lda when v(lda)=half rise=1 td=60u
meas tran i_on avg i(vled) from=35u to=40u
meas tran i_off avg i(vled) from=45u to=50u
let ok_delay_us = (t_ok - t_det)*1e6
let en_delay_us = (t_en - t_ok)*1e6
let off_delay_ns = (t_off - 40u)*1e9
let holdoff_us = (t_lda - t_tl)*1e6
let on_ma = -i_on*1e3
let off_ua = -i_off*1e6
let run_v = v(run)[length(run)-1]
echo "ok_delay_us = $&ok_delay_us"
echo "en_delay_us = $&en_delay_us"
echo "off_delay_ns = $&off_delay_ns"
echo "holdoff_us = $&holdoff_us"
echo "on_ma = $&on_ma"
echo "off_ua = $&off_ua"
echo "run_v = $&run_v"
.endc
.end
