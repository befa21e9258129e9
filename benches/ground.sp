nentsd ground: LED current with the sense return strap raised to {rret} ohm
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/sources.inc
* the strap is metal 4, 20 um wide: its length for rret at this corner's sheet resistance
xdut VDD 0 LED IREF RANGE OTP TD4 TD3 TD2 TD1 TD0 TM TCLR TL OK RUN nentsd lret={rret * 20 / rm4}
.include cells/nentsd.spice
.include benches/trimpins.inc

.control
optran 0 0 0 2u 40u 0
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
tran 20n 20u 0 200n
let vret_mv = 1e3 * v(xdut.pgnd)[length(v(xdut.pgnd)) - 1]
echo "vret_mv = $&vret_mv"
let iled = -i(vled)
set wr_singlescale
set wr_vecnames
wrdata sink.dat iled
.endc
.end
