nentsd ledstep: LED supply stepped from 2.0 V to 3.0 V at 10 us and back at 40 us with 100 ns edges
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
* the harness's LED supply, through its 1 ohm and 20 pF; the operating point is at 2.0 V
alter @vled[pwl] = [ 0 2.0 10e-6 2.0 10.1e-6 3.0 40e-6 3.0 40.1e-6 2.0 ]
save i(vled) @cled[i] v(led) v(otp)
* 5 ns step cap: 20 points on each edge
tran 5n 70u 0 5n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
* iled flows in the LED (the supply), and holds the 20 pF pin charge current;
* isink is the current into the LED pin alone
let iled = -i(vled)
let isink = iled - @cled[i]
let vpin = v(led)
set wr_singlescale
set wr_vecnames
wrdata ledstep.dat iled isink vpin
.endc
.end
