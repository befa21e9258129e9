* The whole circuit in its bench surroundings, with the trim logic acting.
.include benches/sources.inc
xdut VDD 0 LED IREF RANGE OTP TD4 TD3 TD2 TD1 TD0 TM TCLR TL OK RUN nentsd
.include benches/trimlogic.inc
.include cells/nentsd.spice
