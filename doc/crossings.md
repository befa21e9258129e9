# Crossings

Each block's shortest bench was run once, outside CI, at five crossings of the specification's
ranges that the three sign-off corners do not reach (`make crossings` on the circuit of 6824988,
configuration `benches/blocks/crossings.toml`, schematic netlists with the wiring estimates of the
sink, the clamp with its high_po resistors, and the comparator with its OK input). The blocks of
the split sink (mirror, supervisor) and err_amp's class-AB stage have benches of their own, each
with its next stage as its load. The uvlo row was added with the lockout (blk_uvlo, circuit of cdcece5,
the PTAT core and clamp as its driver). The fifth crossing, ff_hot_hivdd_rhigh, was added with
the mend of the trim-load hold-off, and its column and the supervisor's rows at every crossing come
from the working tree of that mend (`signoff sim` of each bench); the other rows were not rerun.
The ptat and otp_cmp
benches sweep -40 to 150 C at every crossing; the others run at the crossing's temperature.

| crossing | process | VDD | temp | res, cap | LED |
|---|---|---|---|---|---|
| ss_cold_rlow | ss | 1.62 V | -40 C | low | 1.0 V |
| ff_hot_lowvdd_rhigh | ff | 1.62 V | 150 C | high | 1.0 V |
| ss_hot_led1v0 | ss | 1.62 V | 150 C | typical | 1.0 V |
| ff_cold_led3v6 | ff | 1.98 V | -40 C | typical | 3.6 V |
| ff_hot_hivdd_rhigh | ff | 1.98 V | 150 C | high | 3.6 V |

| block, figure | ss_cold_rlow | ff_hot_lowvdd_rhigh | ss_hot_led1v0 | ff_cold_led3v6 | ff_hot_hivdd_rhigh |
|---|---|---|---|---|---|
| ptat: Ip at -40 / 27 / 150 C (uA) | 3.73 / 4.50 / 5.63 | 2.91 / 3.51 / 4.37 | 3.26 / 3.94 / 4.93 | 3.35 / 4.05 / 5.04 | 2.91 / 3.52 / 4.38 |
| ptat: clamp offset VA - VB (mV) | 0.30 | 0.32 | 0.28 | 0.29 | 0.27 |
| ptat: start-up settling (us) | 6.7 | 8.6 | 7.2 | 6.8 | 7.7 |
| clamp: phase margin (deg) | 57.9 | 74.2 | 66.5 | 66.3 | 74.7 |
| otp_cmp: trip / release (C) | 129.5 / 99.5 | 129.5 / 99 | 129 / 99 | 131 / 100.5 | 130 / 99.5 |
| otp_cmp: hysteresis (C), edges up / down | 30, 1 / 1 | 30.5, 1 / 1 | 30, 1 / 1 | 30.5, 1 / 1 | 30.5, 1 / 1 |
| otp_cmp: derating onset, VP = VON (C) | 86.1 | 86.1 | 86.1 | 86.5 | 86.1 |
| derate: effective Rdeg (kohm) | 76.8 | 110.9 | 100.6 | 79.4 | 106.9 |
| mirror: SET (V) / its ratio with 1.25 uA subtracted | 0.127 / 0.500 | 0.201 / 0.502 | 0.176 / 0.501 | 0.145 / 0.501 | 0.202 / 0.503 |
| mirror: IREF at which DET switches (uA) / IRP (uA) | 5.05 / 0.500 | 5.04 / 0.501 | 5.04 / 0.500 | 4.99 / 0.500 | 5.00 / 0.502 |
| supervisor: OK delay / enable delay (us) | 8.05 / 0.63 | 12.11 / 0.98 | 12.26 / 0.71 | 10.82 / 0.71 | 14.56 / 1.11 |
| uvlo: release / lockout / guard (V), cdcece5 | 1.404 / 1.385 / 1.327 | 1.546 / 1.511 / 1.319 | 1.548 / 1.515 / 1.346 | 1.403 / 1.385 / 1.310 | 1.546 / 1.511 / 1.319 |
| supervisor: off delay (ns) / load hold-off (us) | 6.7 / 3.2 | 5.8 / 3.0 | 7.1 / 2.9 | 5.5 / 4.0 | 6.6 / 3.8 |
| err_amp: out at 1.35 V / in at 0.5 V (mA) | 0.60 / 0.91 | 0.72 / 0.35 | 0.63 / 0.31 | 2.40 / 1.14 | 2.03 / 0.39 |
| err_amp: output pair's idle (uA) | 2.2 | 5.5 | 5.1 | 4.9 | 6.0 |
| sink: 10 mA / 2 mA range (mA) | 9.884 / 1.979 | 9.835 / 1.972 | 9.828 / 1.970 | 9.943 / 1.991 | 9.880 / 1.981 |
| sink: gate at 10 mA (V) | 1.25 | 1.08 | 1.17 | 1.12 | 1.04 |
| sink: error-loop phase margin 10 / 2 mA (deg) | 63.3 / 62.3 | 77.5 / 76.9 | 76.5 / 75.7 | 68.9 / 67.7 | 76.6 / 76.1 |
| sink: LED current shut down / IREF open (uA) | 0.002 / 0.002 | 0.65 / 0.65 | 0.60 / 0.60 | 0.002 / 0.002 | 0.65 / 0.65 |
| sink: control current of the sink's blocks and err_amp (uA) | 21.6 | 32.7 | 25.7 | 26.3 | 37.3 |

Every block works at every crossing and no figure leaves the specification's limits. The
ff_hot_hivdd_rhigh crossing, where the most leakage meets the core's current, is also a
configuration of its own in CI (`signoff/nentsd_crossing.toml`): its rows are the whole circuit
powered up at 145 and 150 C and this supervisor bench's hold-off. The comparator's trips
(129-131 C) are those of the flipped ladder with the trim DAC at 10000; the note before them (126.5, 132, 129 and 129 C) predated both.
The widest moves are Rdeg (77-111 kohm over the res corners), which the derate rows at the slow
and fast corners already bound, the sink's error at the hot crossings (-1.7 % at 10 mA: err_amp's
systematic offset, `doc/failures.md`) and the OK delay (8-15 us). The gate at 10 mA stays 0.37 V
below VDD at the slowest crossing (ss, 1.62 V, -40 C), where the class-AB stage still gives
0.6 mA out. The first class-AB stage, all lvt, read 10.62 mA at ff_hot_lowvdd_rhigh; that run is
the failure note's.
