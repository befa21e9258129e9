nentsd pin_step: LED supply stepped from 1.0 V to 3.6 V at 5 us and back at 15 us with 100 ns edges
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
* the harness's LED supply, through its 1 ohm and 20 pF; the operating point is at 1.0 V
alter @vled[pwl] = [ 0 1.0 5e-6 1.0 5.1e-6 3.6 15e-6 3.6 15.1e-6 1.0 ]
save i(vled) @cled[i] v(led) v(xdut.gate) v(otp)
* 4 ns step cap: at fast, 27 C, 2 mA (the largest peak; circuit of 6824988, extracted core) the
* peak read 1.1155, 1.1136, 1.1145 and 1.1127 times the set current at 4, 2, 1 and 0.5 ns, so
* halving the step moves it by 0.002 at most
tran 1n 25u 0 4n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
* ipin flows from the LED supply into the pin; icap is the 20 pF load's share of it
let ipin = -i(vled)
let icap = @cled[i]
let vpin = v(led)
let gate = v(xdut.gate)
set wr_singlescale
set wr_vecnames
wrdata pin_step.dat ipin icap vpin gate
.endc
.end
