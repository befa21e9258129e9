nentsd tempco: sink current from -40 C to 80 C
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
dc temp -40 80 0.5
let iled = -i(vled)
set wr_singlescale
set wr_vecnames
wrdata tempco.dat iled
.endc
.end
