sink block: sink and err_amp in both ranges, shutdown and IREF absent

.param rsel=1
.csparam vsup={vdd}

* SUPPLIES
vdd VDD 0 {vdd}
vbias VBIAS 0 {vdd}    $ rail for the bench currents, kept out of iq

* BENCH CURRENTS
iref VBIAS IREF dc 10u
is VBIAS IS dc 0.5u
ib VBIAS IB dc 2u
vitr ITR 0 0.55    $ trim DAC's diode
vtmh TMH 0 0    $ trim mode off
vtl TL 0 0      $ no trim load

* CONTROL PINS
vrange RANGES 0 {rsel*vdd}
rrange RANGES RANGE 1k
votp OTPS 0 dc 0
rotp OTPS OTP 1k

* LED PIN
vled LEDS 0 {vled}
rled LEDS LED 1
cled LED 0 20p

* DUT
xmirror VDD 0 IREF ISUB SET ITR IS DET PX IRP IRS mirror
xsup VDD 0 IS PX DET RANGE OTP TMH TL ISUB GATE OK RST RUN LDA SEL10 SEL2 RNG RNGB EN UVG supervisor
vuvg UVG 0 {vdd}    $ VDD above the lockout throughout
xsink VDD 0 PGND LED SET FB GATE SEL10 SEL2 RNG RNGB sink
rret PGND 0 sky130_fd_pr__res_generic_m4 w=20 l=40
xamp VDD 0 SET FB AOUT IB IRP IRS EN err_amp

* LOOP PROBE
* Tian probe between the amplifier output and GATE: voltage injected in series,
* current injected into GATE
vprobe AOUT GATE dc 0 ac 0
iprobe 0 GATE dc 0 ac 0

.control
optran 0 0 0 2u 40u 0
save i(vled) i(vdd) i(vprobe) v(AOUT) v(GATE) v(SET) v(FB)

* 10 MA RANGE
tran 0.1u 40u
let iled = -i(vled)
let isup = -i(vdd)
meas tran i10 avg iled from=30u to=40u
meas tran iq avg isup from=30u to=40u
meas tran vg10 avg v(GATE) from=30u to=40u
let i10_ma = i10*1e3
let iq_ua = iq*1e6
echo "i10_ma = $&i10_ma"
echo "iq_ua = $&iq_ua"
echo "vgate10_v = $&vg10"

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 100meg
set vplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 100meg
let tv = -{$vplot}.v(AOUT)/{$vplot}.v(GATE)
let ti = -i(vprobe)/(1+i(vprobe))
let tloop = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tloop)
let tph = cph(tloop)*180/pi
meas ac ugf10 when tmag=1 fall=1
meas ac ph10 find tph at=ugf10
let pm10_deg = 180+ph10
let ugf10_mhz = ugf10/1e6
echo "pm10_deg = $&pm10_deg"
echo "ugf10_mhz = $&ugf10_mhz"

* 2 MA RANGE
alter @vrange[dc] = 0
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
tran 0.1u 40u
let iled = -i(vled)
meas tran i2 avg iled from=30u to=40u
meas tran vg2 avg v(GATE) from=30u to=40u
let i2_ma = i2*1e3
echo "i2_ma = $&i2_ma"
echo "vgate2_v = $&vg2"

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 100meg
set vplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 100meg
let tv = -{$vplot}.v(AOUT)/{$vplot}.v(GATE)
let ti = -i(vprobe)/(1+i(vprobe))
let tloop = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tloop)
let tph = cph(tloop)*180/pi
meas ac ugf2 when tmag=1 fall=1
meas ac ph2 find tph at=ugf2
let pm2_deg = 180+ph2
let ugf2_mhz = ugf2/1e6
echo "pm2_deg = $&pm2_deg"
echo "ugf2_mhz = $&ugf2_mhz"

* SHUTDOWN, 10 MA RANGE
alter @vrange[dc] = vsup
alter @iprobe[acmag] = 0
alter @votp[dc] = vsup
tran 0.1u 40u
let iled = -i(vled)
meas tran ishut avg iled from=30u to=40u
let ishut_ua = ishut*1e6
echo "ishut_ua = $&ishut_ua"

* IREF ABSENT
alter @votp[dc] = 0
alter @iref[dc] = 0
tran 0.1u 40u
let iled = -i(vled)
meas tran inoref avg iled from=30u to=40u
let inoref_ua = inoref*1e6
echo "inoref_ua = $&inoref_ua"
.endc
.end
