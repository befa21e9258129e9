nentsd derate: rising temperature sweep from 27 C to 150 C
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
let sample = v(mm_flag)
if sample > 0.5
* MISMATCH SAMPLE: its rows read only the onset (80-100 C). The room current comes from one point
* at 27 C and the onset from a sweep over 75-110 C; measure.py checks that the current at 75 C is
* still above the onset level.
  dc temp 27 27 1
  let iled = -i(vled)
  let otp = v(otp)
  wrdata derate_room.dat iled otp
  dc temp 75 110 0.5
else
  dc temp 27 150 0.5
end
let iled = -i(vled)
let otp = v(otp)
wrdata derate.dat iled otp
.endc
.end
