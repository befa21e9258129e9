.subckt nentsd VDD VSS LED IREF RANGE OTP

* PTAT CORE
xptat VDD VSS VA VB VG IPC IPH IPT IPD IPB IPE IPS ptat
xclamp VDD VSS VB VA VG IPB clamp_amp

* OVER-TEMPERATURE
xcmp VDD VSS IPC IPH IX IPT VP VON OTP otp_cmp

* DERATING
xder VDD VSS VP VON IPD ISUB derate

* SINK
xerr VDD VSS SET FB GATE IPE err_amp
xsink VDD VSS LED IREF RANGE OTP ISUB IX IPS SET FB GATE sink
.ends nentsd
