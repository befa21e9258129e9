mirror block: set current, ITR and the IREF-present detector against IREF, loaded by the sink's Rset
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}    $ rail for the bench currents

* BENCH CURRENTS
* IS is the core's PTAT copy (0.5 uA at 27 C); ISUB takes a derating current of 0 or 1.25 uA
iref vbias iref dc 10u
rref iref 0 100meg
is vbias is dc 0.5u
iex vdd isub dc 0

* DUT
xdut vdd 0 iref isub set itr is det px irp irs mirror

* LOADS
* SET into the sink's Rset, its gate held off; ITR into the trim DAC's diode of 8 units;
* DET and PX into the supervisor, which holds the output off with OTP high
xsink vdd 0 pgnd led set fb gate sel10 sel2 rng rngb sink
rret pgnd 0 sky130_fd_pr__res_generic_m4 w=20 l=40
vled led 0 2.0
xsup vdd 0 is px det rng_in otp tmh tl isub gate ok rst run lda sel10 sel2 rng rngb en uvg supervisor
vuvg uvg 0 {vdd}    $ VDD above the lockout throughout
vrng rng_in 0 {vdd}
votp otp 0 {vdd}
vtmh tmh 0 0
vtl tl 0 0
xdd1 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd2 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd3 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd4 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd5 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd6 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd7 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd8 itr itr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IRP and IRS into err_amp's class-AB bias, its output on a bench node; IRP read through virp
ib vbias ib dc 2u
virp irpa irp 0
xamp vdd 0 set fb aout ib irpa irs en err_amp
caout aout 0 1p

.control
optran 0 0 0 2u 40u 0

* SET CURRENT AND ITR, ENABLED
* The soft-start device is off once EN is high: OTP low here, after OK has risen
alter @votp[dc] = 0
tran 0.1u 40u
meas tran vset avg v(set) from=30u to=40u
meas tran vitr avg v(itr) from=30u to=40u
echo "set_v = $&vset"
set vset0 = "$&vset"
echo "itr_v = $&vitr"
meas tran irp avg i(virp) from=30u to=40u
let irp_ua = irp*1e6
echo "irp_ua = $&irp_ua"

* IEX SUBTRACTED
alter @iex[dc] = 1.25u
tran 0.1u 40u
meas tran vsetx avg v(set) from=30u to=40u
let ratio = vsetx/$vset0
echo "set_ratio_iex = $&ratio"
alter @iex[dc] = 0

* DETECTOR THRESHOLD
* DET switches near IREF = 5 uA: IREF/10 up against IS down
dc iref 2u 10u 0.1u
meas dc iref_det when v(det)=0.9 rise=1
let iref_det_ua = iref_det*1e6
echo "det_iref_ua = $&iref_det_ua"
.endc
.end
