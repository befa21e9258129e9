nentsd trim_exit: trim mode entered and left while tripped inside the hysteresis band
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc
* No trim logic acts: the deck drives TM and TCLR through the output stage as the logic would.
* 10 uA out of the ladder top (the IX net) holds the threshold below VP for the first 20 us
ihold xdut.ix 0 pwl(0 10u 20u 10u 20.1u 0)

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
let vh = @vsup[dc]
* TRIM MODE FROM 25 US TO 35 US, TWO DECISIONS (TCLR HIGH 25-26 US AND 30-31 US); inputs inverted
alter @vtm[pwl] = [ 0 $&vh 25e-6 $&vh 25.01e-6 0 35e-6 0 35.01e-6 $&vh 1 $&vh ]
alter @vtclr[pwl] = [ 0 $&vh 25e-6 $&vh 25.01e-6 0 26e-6 0 26.01e-6 $&vh 30e-6 $&vh 30.01e-6 0 31e-6 0 31.01e-6 $&vh 1 $&vh ]
* 20 ns max step: with 200 ns or 50 ns the frozen state latch flipped at the end of the hold after
* trim mode at 115 C and 128 C, and held at 20 ns and 10 ns (doc/failures.md, time-step study)
tran 50n 60u 0 20n
let otp0 = v(otp)[0]
echo "otp_start = $&otp0"
let iled = -i(vled)
let otp = v(otp)
wrdata trim_exit.dat iled otp
.endc
.end
