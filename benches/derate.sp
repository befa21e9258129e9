nentsd derate: the current at 27 C, then a rising temperature sweep from 75 C to 150 C
.param rsel={range_hi} iref_a=10u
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
* The rows read the onset (80-100 C) and what follows it: the room current comes from one point at
* 27 C and the rest from a rising sweep that starts at 75 C, where measure.py checks that the
* current is still above the onset level. A MISMATCH SAMPLE reads only the onset, up to 110 C,
* and stops 2.5 % under the room current, just past it; a corner sweeps on to 150 C (120 C
* current, monotonic fall, output off once tripped).
dc temp 27 27 1
let iled = -i(vled)
let otp = v(otp)
wrdata derate_room.dat iled otp
let sample = v(mm_flag)
if sample > 0.5
  let onsetstop = -0.975 * iled
  stop when vled#branch > $&onsetstop
  dc temp 75 110 0.5
else
  dc temp 75 150 0.5
end
let iled = -i(vled)
let otp = v(otp)
wrdata derate.dat iled otp
.endc
.end
