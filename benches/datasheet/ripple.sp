nentsd ripple: LED current ripple under a 50 mV sine on VDD at 100 kHz and at 1 MHz
.param rsel={range_hi} iref_a=10u
vsup vdd_s 0 dc {vdd} sin({vdd} 50m 100k)
rsup vdd_s VDD 0.1
.include benches/harness.inc

.control
optran 0 0 0 2u 40u 0
save v(vdd_s) v(vdd) i(vled)
set wr_singlescale
set wr_vecnames

* 100 KHZ: 20 us to settle, then 10 cycles; 200 steps a cycle at most
tran 20n 120u 0 50n
* the sine's offset, kept as a variable: vectors stay in their own run's plot
let vfull = v(vdd_s)[0]
set vfull = $&vfull
let iled = -i(vled)
let vdd = v(vdd)
wrdata ripple_100k.dat vdd iled
meas tran idc_100k avg iled from=20u to=120u
meas tran ipp_100k pp iled from=20u to=120u
meas tran vdc_100k avg vdd from=20u to=120u
meas tran vpp_100k pp vdd from=20u to=120u
* peak-to-peak LED current in % of its mean, and the supply rejection:
* 20 log10 of the LED current's share over the VDD pin's share
let ripple_100k_pct = 100*ipp_100k/idc_100k
let psr_100k_db = 20*log10((ipp_100k/idc_100k)/(vpp_100k/vdc_100k))
echo "ripple_100k_pct = $&ripple_100k_pct"
echo "psr_100k_db = $&psr_100k_db"

* 1 MHZ: the same 20 us to settle, then 10 cycles
alter @vsup[sin] = [ $vfull 0.05 1e6 ]
tran 2n 30u 0 5n
let iled = -i(vled)
let vdd = v(vdd)
wrdata ripple_1m.dat vdd iled
meas tran idc_1m avg iled from=20u to=30u
meas tran ipp_1m pp iled from=20u to=30u
meas tran vdc_1m avg vdd from=20u to=30u
meas tran vpp_1m pp vdd from=20u to=30u
let ripple_1m_pct = 100*ipp_1m/idc_1m
let psr_1m_db = 20*log10((ipp_1m/idc_1m)/(vpp_1m/vdc_1m))
echo "ripple_1m_pct = $&ripple_1m_pct"
echo "psr_1m_db = $&psr_1m_db"

* the same 1 MHz run with no ripple: the solver's own floor
alter @vsup[sin] = [ $vfull 0 1e6 ]
tran 2n 30u 0 5n
let iled = -i(vled)
meas tran idc_0 avg iled from=20u to=30u
meas tran ipp_0 pp iled from=20u to=30u
let floor_pct = 100*ipp_0/idc_0
echo "floor_pct = $&floor_pct"
.endc
.end
