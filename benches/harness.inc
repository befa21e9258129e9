* The whole circuit in its bench surroundings.
.include benches/sources.inc
xdut VDD 0 LED IREF RANGE OTP nentsd
.include cells/nentsd.spice
