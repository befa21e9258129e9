# Crossings

Each block's shortest bench was run once, outside CI, at four crossings of the specification's
ranges that the three sign-off corners do not reach (`make crossings`, configuration
`benches/blocks/crossings.toml`, schematic netlists with the wiring estimates of the sink, the
clamp with its high_po resistors, and the comparator with its OK input). The ptat and otp_cmp
benches sweep -40 to 150 C at every crossing; the others run at the crossing's temperature.

| crossing | process | VDD | temp | res, cap | LED |
|---|---|---|---|---|---|
| ss_cold_rlow | ss | 1.62 V | -40 C | low | 1.0 V |
| ff_hot_lowvdd_rhigh | ff | 1.62 V | 150 C | high | 1.0 V |
| ss_hot_led1v0 | ss | 1.62 V | 150 C | typical | 1.0 V |
| ff_cold_led3v6 | ff | 1.98 V | -40 C | typical | 3.6 V |

| block, figure | ss_cold_rlow | ff_hot_lowvdd_rhigh | ss_hot_led1v0 | ff_cold_led3v6 |
|---|---|---|---|---|
| ptat: Ip at -40 / 27 / 150 C (uA) | 3.73 / 4.50 / 5.63 | 2.91 / 3.51 / 4.37 | 3.26 / 3.94 / 4.93 | 3.35 / 4.05 / 5.04 |
| ptat: clamp offset VA - VB (mV) | 0.29 | 0.32 | 0.28 | 0.29 |
| ptat: start-up settling (us) | 6.7 | 8.6 | 7.2 | 6.8 |
| clamp: phase margin (deg) | 58.6 | 74.7 | 67.7 | 66.4 |
| otp_cmp: trip / release (C) | 126.5 / 97 | 132 / 101.5 | 129 / 99.5 | 129 / 98.5 |
| otp_cmp: hysteresis (C), edges up / down | 29.5, 1 / 1 | 30.5, 1 / 1 | 29.5, 1 / 1 | 30.5, 1 / 1 |
| otp_cmp: derating onset, VP = VON (C) | 88.6 | 90.7 | 89.7 | 89.8 |
| derate: effective Rdeg (kohm) | 76.8 | 110.9 | 100.6 | 79.5 |
| sink: 10 mA / 2 mA range (mA) | 9.954 / 1.993 | 9.954 / 1.995 | 9.932 / 1.991 | 10.009 / 2.005 |
| sink: gate at 10 mA (V) | 1.23 | 1.07 | 1.15 | 1.06 |
| sink: error-loop phase margin 10 / 2 mA (deg) | 71.3 / 70.6 | 77.7 / 77.3 | 77.1 / 76.7 | 70.0 / 69.5 |
| sink: LED current shut down / IREF open (uA) | 0.000002 / 0.0002 | 0.32 / 0.32 | 0.28 / 0.28 | 0.00002 / 0.0017 |
| sink: control current of sink and err_amp (uA) | 29.5 | 34.1 | 30.1 | 30.0 |

Every block works at every crossing and no figure leaves the specification's limits, so no
crossing became a row of its own. The widest moves are the trip at the high-resistor crossing
(132 C, from the ladder's absolute resistors with the VBE pedestal) and Rdeg (77-111 kohm over
the res corners), which the derate rows at the slow and fast corners already bound. The gate
at 10 mA stays 0.39 V below VDD at the slowest crossing (ss, 1.62 V, -40 C).
