nentsd model fit: sink and error amplifier over -40-150 C, both ranges, with and without Iex
* The sink with its bias from the PTAT core and clamp, as in nentsd. The derating mirror is a
* current Iex into ISUB (0 and 1.25 uA, half the set chain's 2.5 uA), the trim DAC's diode a 0.55 V
* source at ITR that takes its feed, the comparator a low OTP. LED, reference and range as in the harness.
.param rsel=1 iref_a=10u iex_a=0
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.1
xptat vdd 0 va vb vg vp iph ipl ipt ipd ipb ipe ips ptat
xclamp vdd 0 vb va vg ipb clamp_amp
rlh iph 0 200k                         $ comparator ladder, tail and derating bias, as in the block bench
rll ipl 0 300k
rlt ipt 0 300k
rld ipd 0 300k
xerr vdd 0 set fb gate ipe irp irs en err_amp
xmirror vdd 0 iref isub set itr ips det px irp irs mirror
xuvlo vdd 0 ips va uvg uvlo                $ the under-voltage lockout, as in nentsd
xsup vdd 0 ips px det range otp tmh tl isub gate ok rst run lda sel10 sel2 rng rngb en uvg supervisor
xsink vdd 0 pgnd led set fb gate sel10 sel2 rng rngb sink
rret pgnd 0 sky130_fd_pr__res_generic_m4 w=20 l=40    $ strap to the VSS pad, as in nentsd
iex vdd isub {iex_a}                   $ derating current
vitr itr 0 0.55                        $ trim DAC's diode level; i(vitr) is ITR, Ix / 2 at code 10000
vtmh tmh 0 0                           $ trim mode off
vtl tl 0 0                             $ no trim load
votp otp 0 0
cok ok 0 30f
crst rst 0 30f
iref 0 iref {iref_a}
rref iref 0 100meg
vrange rng_s 0 dc {rsel*vdd}
rrange rng_s range 1k
vled led_s 0 {vled}
rled led_s led 1
cled led 0 20p
cset set 0 30f
cfb fb 0 30f
cgate gate 0 40f
cisub isub 0 60f

.control
optran 0 0 0 2u 40u 0
set wr_singlescale
set wr_vecnames
save i(vled) i(vitr)
dc temp -40 150 10
let iled = -i(vled)
let ix = 2 * i(vitr)
wrdata sink_hi_0.dat iled ix
alter iex dc = 1.25u
dc temp -40 150 10
let iled = -i(vled)
let ix = 2 * i(vitr)
wrdata sink_hi_1.dat iled ix
alter vrange dc = 0
alter iex dc = 0
dc temp -40 150 10
let iled = -i(vled)
let ix = 2 * i(vitr)
wrdata sink_lo_0.dat iled ix
alter iex dc = 1.25u
dc temp -40 150 10
let iled = -i(vled)
let ix = 2 * i(vitr)
wrdata sink_lo_1.dat iled ix
.endc
.end
