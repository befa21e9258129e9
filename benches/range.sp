nentsd range: RANGE stepped up at 20 us and down at 60 us with 10 ns edges
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
iref 0 IREF 10u
rref IREF 0 100meg
vrange rng_s 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0)
rrange rng_s RANGE 1k
vled led_s 0 {vled}
rled led_s LED 1
cled LED 0 20p
cotp OTP 0 50f
xdut VDD 0 LED IREF RANGE OTP TD4 TD3 TD2 TD1 TD0 TM TCLR TL OK RUN nentsd
.include cells/nentsd.spice
.include benches/trimpins.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
tran 10n 100u
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let vp0 = v(xdut.vp)[0]
echo "vp_start = $&vp0"
let iled = -i(vled)
wrdata range.dat iled
.endc
.end
