* The top cell's wiring in its bench surroundings, with a Tian probe splitting the GATE net.
.include benches/sources.inc
xptat VDD 0 VA VB VG VP IPH IX IPT IPD IPB IPE IPS ptat
xclamp VDD 0 VB VA VG IPB clamp_amp
xcmp VDD 0 VP IPH IX IPT ITR OK RST TM TCLR TD4 TD3 TD2 TD1 TD0 VON OTP TMH LDA otp_cmp
xder VDD 0 VP VON IPD ISUB derate
xerr VDD 0 SET FB GATEA IPE IRP IRS EN err_amp
xmirror VDD 0 IREF ISUB SET ITR IPS DET PX IRP IRS mirror
xuvlo VDD 0 IPS VA UVG uvlo
xsup VDD 0 IPS PX DET RANGE OTP TMH TL ISUB GATE OK RST RUN LDA SEL10 SEL2 RNG RNGB EN UVG supervisor
xsink VDD 0 PGND LED SET FB GATE SEL10 SEL2 RNG RNGB sink
.include benches/trimpins.inc
vinj GATE GATEA dc 0 ac 0
iinj 0 GATEA dc 0 ac 0

* wiring estimates of the top cell
rret PGND 0 sky130_fd_pr__res_generic_m4 w=20 l=40
cvp VP 0 60f
cvon VON 0 40f
cix IX 0 60f
citr ITR 0 60f
cisub ISUB 0 60f
cset SET 0 30f
cfb FB 0 30f
cgate GATE 0 40f
cbias1 IPD 0 40f
cbias2 IPE 0 60f
cbias3 IPS 0 60f
cbias4 IRP 0 30f
cbias5 IRS 0 30f
cen EN 0 30f
cuvg UVG 0 30f
cok OK 0 30f
crst RST 0 30f
ctmh TMH 0 30f
clda LDA 0 30f
ctl TL 0 30f
crun RUN 0 30f
cwotp OTP 0 40f
