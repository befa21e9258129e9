nentsd otp: shutdown flag over a rising then a falling temperature sweep, 10 mA range
.param rsel=1 iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc
* 1 V in a mismatch sample (the kit's MC_MM_SWITCH), 0 at a corner
vmm mm_flag 0 {MC_MM_SWITCH}

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
let sample = v(mm_flag)
if sample > 0.5
* MISMATCH SAMPLE: the trip alone, from 115 C to 145 C, the trip row's limits. 115 C lies inside
* the hysteresis band, and a .nodeset does not act under optran: the first point is a power-up,
* which the state latch's bias caps bring up cleared. measure.py checks that the flag is low there.
* No row reads past the trip, so the sweep stops on its first tripped point. The corners sweep
* the whole range both ways.
  let half = 0.5 * v(vdd)
  stop when v(otp) > $&half
  dc temp 115 145 0.5
  let otp = v(otp)
  wrdata otp_up.dat otp
else
  dc temp -40 150 0.5
  let otp = v(otp)
  wrdata otp_up.dat otp
  dc temp 150 -40 -0.5
  let otp = v(otp)
  wrdata otp_down.dat otp
end
.endc
.end
