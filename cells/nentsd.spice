.subckt nentsd VDD VSS LED IREF RANGE OTP TD4 TD3 TD2 TD1 TD0 TM TCLR TL OK RUN lret=40

* PTAT CORE
xptat VDD VSS VA VB VG VP IPH IX IPT IPD IPB IPE IPS ptat
xclamp VDD VSS VB VA VG IPB clamp_amp

* OVER-TEMPERATURE
xcmp VDD VSS VP IPH IX IPT ITR OK RST TM TCLR TD4 TD3 TD2 TD1 TD0 VON OTP TMH LDA otp_cmp

* DERATING
xder VDD VSS VP VON IPD ISUB derate

* SUPPLY
xuvlo VDD VSS IPS VA UVG uvlo

* SINK
xerr VDD VSS SET FB GATE IPE IRP IRS EN err_amp
xmirror VDD VSS IREF ISUB SET ITR IPS DET PX IRP IRS mirror
xsup VDD VSS IPS PX DET RANGE OTP TMH TL ISUB GATE OK RST RUN LDA SEL10 SEL2 RNG RNGB EN UVG supervisor
xsink VDD VSS PGND LED SET FB GATE SEL10 SEL2 RNG RNGB sink

* WIRING ESTIMATES
* From the floorplan in doc/floorplan.md. Only the sense return carries more than tens of uA, so it
* alone gets a resistance: a metal 4 strap from the array's Kelvin point to the VSS pad.
rret PGND VSS sky130_fd_pr__res_generic_m4 w=20 l={lret}    $ 0.09 ohm at 40 um
cvp VP VSS 60f         $ core to comparator and derating, 300 um
cvon VON VSS 40f
cix IX VSS 60f         $ ptat to ladder top
citr ITR VSS 60f       $ sink to the trim DAC
cisub ISUB VSS 60f
cset SET VSS 30f
cfb FB VSS 30f
cgate GATE VSS 40f     $ error amplifier to the output gate bus
cbias1 IPD VSS 40f
cbias2 IPE VSS 60f
cbias3 IPS VSS 60f
cbias4 IRP VSS 30f     $ mirror to the error amplifier
cbias5 IRS VSS 30f
cen EN VSS 30f        $ supervisor to the error amplifier
cuvg UVG VSS 30f
cok OK VSS 30f
crst RST VSS 30f
ctmh TMH VSS 30f
clda LDA VSS 30f
ctl TL VSS 30f         $ trim logic to the sink
crun RUN VSS 30f       $ sink to the trim logic
cotp OTP VSS 40f
.ends nentsd
