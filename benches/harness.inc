* The whole circuit in its bench surroundings.
.include benches/sources.inc
xdut VDD 0 LED IREF RANGE OTP TD4 TD3 TD2 TD1 TD0 TM TCLR nentsd
.include benches/trimpins.inc
.include cells/nentsd.spice
