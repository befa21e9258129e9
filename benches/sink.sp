nentsd sink: LED current settled at the row's temperature
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
op
echo "otp_start = $&v(otp)"
echo "vp_start = $&v(xdut.vp)"
* optran's operating point is already the settled state: over a 20 us run the current moved by
* under 0.001 % (typical, both ranges, nominal and samples), so 5 us leaves the 2 us tail mean
tran 20n 5u 0 200n
let iled = -i(vled)
set wr_singlescale
set wr_vecnames
wrdata sink.dat iled
.endc
.end
