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
* 1 C steps: the largest departure read on them is that of 0.5 C steps to within 0.0001 % at the
* slow and fast corners, both ranges (clean-clone run of 6824988 against `signoff sim`)
dc temp -40 80 1
let iled = -i(vled)
set wr_singlescale
set wr_vecnames
wrdata tempco.dat iled
.endc
.end
