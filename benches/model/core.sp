nentsd model fit: PTAT core, comparator ladder and derating over 80-150 C
* The blocks as in nentsd (cells/nentsd.spice), with the sink replaced by what it gives them: the
* trim DAC's feed (Ix out of the ladder top at code 10000), the set chain's diode level at ISUB, and OK low with RST high, which
* keep Ih at the ladder top at every temperature, so one sweep gives the trip level V(IX), the tap
* VON and the pedestal VBE3 without a state. A second sweep with OK high and RST low finds where
* the comparator trips, which sets its offset: its decision snaps through the Ih steering before
* O1 is half-way. Short sweeps at codes 00000 and 11111, and in trim mode at 10000 with the trim
* latch held clear, give the DAC's unit on the ladder, VBE3's share of it and the half unit.
.param ix_a=0.5u
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.1
xptat vdd 0 va vb vg vp iph_p ipl_p ipt ipd ipb ipe ips ptat
xclamp vdd 0 vb va vg ipb clamp_amp
vih iph_p iph 0                       $ Ih into the ladder
vil ipl_p ix 0                        $ Il into the ladder top
xcmp vdd 0 vp iph ix ipt itr ok rst TM TCLR TD4 TD3 TD2 TD1 TD0 von otp tmh vdd otp_cmp
.include benches/trimpins.inc
xder vdd 0 vp von ipd isub derate
iitr 0 itr {ix_a / 2}                  $ ITR, as the sink's copy of IREF / 40: Ix = ix_a at code 10000
vok ok 0 0                             $ comparator state frozen
vrst rst 0 {vdd}                       $ and cleared
vsub isub 0 {vdd - 0.75}               $ set-chain PMOS diode level; i(vsub) is Iex
rle ipe 0 300k                         $ error amplifier bias, as in the block bench
rls ips 0 1.2meg                       $ sink bias
cotp otp 0 40f
* wiring estimates of cells/nentsd.spice on the nets that cross between blocks
cvp vp 0 60f
cvon von 0 40f
cix ix 0 60f

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
save v(vp) v(von) v(ix) v(xcmp.e3) i(vih) i(vil) i(vsub) v(vdd) v(otp)
dc temp 80 150 1
let vp = v(vp)
let von = v(von)
let vix = v(ix)
let ve3 = v(xcmp.e3)
let ih = i(vih)
let il = i(vil)
let iex = i(vsub)
let vddn = v(vdd)
wrdata core.dat vp von vix ve3 ih il iex vddn
* OK HIGH: the trip, on a 0.2 C grid
let vok_on = vddn[0]
alter vok dc = $&vok_on
alter vrst dc = 0
dc temp 110 150 0.2
let otp = v(otp)
let vddn = v(vdd)
wrdata core_trip.dat otp vddn
* CODES: OK low and RST high again, and each trim input's source at its input's inverse
let vhigh = vddn[0]
alter vok dc = 0
alter vrst dc = $&vhigh
alter vtd4 dc = $&vhigh
dc temp 110 150 20
let vp = v(vp)
let von = v(von)
let vix = v(ix)
let ve3 = v(xcmp.e3)
let ih = i(vih)
let il = i(vil)
wrdata core_00000.dat vp von vix ve3 ih il
alter vtd4 dc = 0
alter vtd3 dc = 0
alter vtd2 dc = 0
alter vtd1 dc = 0
alter vtd0 dc = 0
dc temp 110 150 20
let vp = v(vp)
let von = v(von)
let vix = v(ix)
let ve3 = v(xcmp.e3)
let ih = i(vih)
let il = i(vil)
wrdata core_11111.dat vp von vix ve3 ih il
* TRIM MODE at 10000 with TCLR high: the trim latch clear, so Ih stays at the top
let vhigh = v(vdd)[0]
alter vtd3 dc = $&vhigh
alter vtd2 dc = $&vhigh
alter vtd1 dc = $&vhigh
alter vtd0 dc = $&vhigh
alter vtm dc = 0
alter @vtm[pwl] = [ 0 0 1 0 ]
alter vtclr dc = 0
alter @vtclr[pwl] = [ 0 0 1 0 ]
dc temp 110 150 20
let vix = v(ix)
wrdata core_half.dat vix
.endc
.end
