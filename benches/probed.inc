* The top cell's wiring in its bench surroundings, with a Tian probe splitting the GATE net.
.include benches/sources.inc
xptat VDD 0 VA VB VG IPC IPH IPT IPD IPB IPE IPS ptat
xclamp VDD 0 VB VA VG IPB clamp_amp
xcmp VDD 0 IPC IPH IX IPT VP VON OTP otp_cmp
xder VDD 0 VP VON IPD ISUB derate
xerr VDD 0 SET FB GATEA IPE err_amp
xsink VDD 0 LED IREF RANGE OTP ISUB IX IPS SET FB GATE sink
vinj GATE GATEA dc 0 ac 0
iinj 0 GATEA dc 0 ac 0
