nentsd powerup_ramp: VDD ramped from 0 in 1 ms with IREF present, against a 10 us ramp
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 dc 0 pwl(0 0 10u {vdd} 1 {vdd})
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
* uic: every node starts at 0 V with VDD, unpowered, as in powerup_hot and powerup_slow

* 10 US RAMP: the part powered up at once, the reference
tran 50n 60u 0 200n uic
let iled = -i(vled)
let otp = v(otp)
let vdd = v(vdd)
let ok = v(ok)
wrdata powerup_ref.dat iled otp vdd ok
let vfull = v(vdd)[length(v(vdd)) - 1]

* 1 MS RAMP: the under-voltage lockout, not a delay, decides when the comparator first acts
* 100 ns max step: every row's figure is the same at 50 ns. A step in which UVG rises can land the
* state latch set: at 200 ns at slow, 1.62 V, 120 C, and at 100 ns at fast, 27 C on an earlier
* circuit, neither at 50 ns (doc/datasheet.md, Time-step study)
alter @vsup[pwl] = [ 0 0 1e-3 $&vfull 1 $&vfull ]
tran 100n 1.06m 0 100n uic
let iled = -i(vled)
let otp = v(otp)
let vdd = v(vdd)
let ok = v(ok)
wrdata powerup_ramp.dat iled otp vdd ok
.endc
.end
