nentsd trim_load: a trim load from 10000 to the code {load} with the LED on
* The trim logic acts (d_cosim), from a VDD ramp. The DAC bits that fall reach the output stage 1 us
* late, far beyond any wiring skew. A load of 01111 at 125 C then dwells at 11111 (trip about 125 C)
* for 1 us, and the hold-off after TLOAD must keep the comparator's set off through it; a load of
* 11111 at 128.5 C must trip the part once the hold-off ends.
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 pwl(0 0 10u {vdd})
rsup vdd_s VDD 0.1
vtmode TMODE 0 0
vtclk TCLK 0 0
vtload TLOAD 0 pwl(0 0 50u 0 50.01u {vdd} 51u {vdd} 51.01u 0)
etrim4 TRIM4 0 VDD 0 {floor(load / 16)}
etrim3 TRIM3 0 VDD 0 {floor(load / 8) - 2 * floor(load / 16)}
etrim2 TRIM2 0 VDD 0 {floor(load / 4) - 2 * floor(load / 8)}
etrim1 TRIM1 0 VDD 0 {floor(load / 2) - 2 * floor(load / 4)}
etrim0 TRIM0 0 VDD 0 {load - 2 * floor(load / 2)}
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/nentsd_trim.vvp"]
.param code_delay=1u
.include benches/harness_logic.inc

.control
* uic: every node starts at 0 V with VDD, unpowered, as in the trim bench's search
* 100 ns max step: the figures are the same at 50 ns and 25 ns (time-step study)
tran 0.1u 70u 0 100n uic
let iled = -i(vled)
meas tran before avg iled from=45u to=50u
meas tran low min iled from=50u to=70u
meas tran high max iled from=50u to=70u
meas tran otp_max max v(otp) from=50u to=70u
meas tran td0_end find v(td0) at=69u
meas tran otp_end find v(otp) at=69u
meas tran iled_end find iled at=69u
let tripped = otp_end gt 0.5 * v(vdd)[length(time) - 1]
let off_ua = 1e6 * iled_end
meas tran lda_back when v(xdut.lda)=0.9 rise=1 from=51u
let holdoff_us = 1e6 * (lda_back - 51.01u)    $ after TLOAD falls
let dip = abs(low - before)
let rise = abs(high - before)
let dev_pct = 50 * (dip + rise + abs(dip - rise)) / before    $ the larger of the two, in %
let before_ma = 1e3 * before
print before_ma dev_pct otp_max td0_end holdoff_us tripped off_ua
.endc
.end
