* The whole circuit in its bench surroundings. No trim logic acts: the output stage holds the
* register's code from params (10000, the register's reset value, unless the deck alters them).
.include benches/sources.inc
xdut VDD 0 LED IREF RANGE OTP TD4 TD3 TD2 TD1 TD0 TM TCLR TL OK RUN nentsd
.include benches/trimpins.inc
.include cells/nentsd.spice
