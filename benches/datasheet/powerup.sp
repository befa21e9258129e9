nentsd powerup: VDD and IREF arriving in either order, from the unpowered state
.param rsel={range_hi} iref_a=10u
* the harness of benches/harness.inc, with VDD ramped and RANGE driven from that same supply
vsup vdd_s 0 pwl(0 0 5u 0 15u {vdd})
rsup vdd_s VDD 0.1
iref 0 IREF pwl(0 {iref_a} 1 {iref_a})
rref IREF 0 100meg
erange rng_s 0 VDD 0 {rsel}    $ a GPIO of the same bank: RANGE rises with VDD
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
* each operating point is at the sources' time-zero values: VDD at 0 V, the circuit unpowered
save v(vdd) v(vdd_s) @iref[current] i(vled) v(otp)
set wr_singlescale
set wr_vecnames

* (a) IREF PRESENT, VDD RAMPED 0 TO FULL IN 10 US FROM 5 US
tran 20n 80u 0 50n
* the full supply, kept as a variable: vectors stay in their own run's plot
let vfull = v(vdd_s)[length(v(vdd_s)) - 1]
set vfull = $&vfull
let vdd = v(vdd)
let iref = @iref[current]
let iled = -i(vled)
let otp = v(otp)
wrdata powerup_a.dat vdd iref iled otp

* (b) VDD RAMPED AS IN (a), IREF STEPPED IN 20 US AFTER VDD IS UP (35-36 US)
alter @iref[pwl] = [ 0 0 35e-6 0 36e-6 10e-6 1 10e-6 ]
tran 20n 100u 0 50n
let vdd = v(vdd)
let iref = @iref[current]
let iled = -i(vled)
let otp = v(otp)
wrdata powerup_b.dat vdd iref iled otp

* (c) IREF STEPPED IN AT 5 US INTO THE UNPOWERED CIRCUIT, VDD RAMPED 20 US LATER (25-35 US)
alter @iref[pwl] = [ 0 0 5e-6 0 6e-6 10e-6 1 10e-6 ]
alter @vsup[pwl] = [ 0 0 25e-6 0 35e-6 $vfull ]
tran 20n 100u 0 50n
let vdd = v(vdd)
let iref = @iref[current]
let iled = -i(vled)
let otp = v(otp)
wrdata powerup_c.dat vdd iref iled otp
.endc
.end
