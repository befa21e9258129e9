.subckt ptat VDD VSS VA VB VG VP IPH IPL IPT IPD IPB IPE IPS

* CORE PNP, 1:24
xq1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 AND RP, ONE ARRAY
* 23 units of 6.95 kohm drawn in one interdigitated row, so VP = Ip Rp = (20/3) dVBE rests on a
* ratio of neighbours. Heads: 5 contacts an end at w 1.7, 2 x 29 ohm = 0.8 % of a unit, the same
* in R1 and Rp, so they cancel in the ratio.
xr1_1 VB R1A sky130_fd_pr__res_generic_po w=1.7 l=237
xr1_2 R1A R1B sky130_fd_pr__res_generic_po w=1.7 l=237
xr1_3 R1B E2 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp1 VP RP1 sky130_fd_pr__res_generic_po w=1.7 l=237    $ VP is read at the string top, where the copy enters
xrp2 RP1 RP2 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp3 RP2 RP3 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp4 RP3 RP4 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp5 RP4 RP5 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp6 RP5 RP6 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp7 RP6 RP7 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp8 RP7 RP8 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp9 RP8 RP9 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp10 RP9 RP10 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp11 RP10 RP11 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp12 RP11 RP12 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp13 RP12 RP13 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp14 RP13 RP14 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp15 RP14 RP15 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp16 RP15 RP16 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp17 RP16 RP17 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp18 RP17 RP18 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp19 RP18 RP19 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp20 RP19 VSS sky130_fd_pr__res_generic_po w=1.7 l=237

* CORE PMOS PAIR
* main unit 8/11 carries Ip/4; 352 um2 per copy for 0.35 % matching
xma1 VA VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2 VA VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma3 VA VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma4 VA VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1 VB VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 VB VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 VB VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb4 VB VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MATCHED COPIES
xmc1 VP VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 VP VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc3 VP VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 VP VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
* IPH is the comparator's hysteresis current; IPL stands in the ladder, and the mirror's Ix is
* taken out of it there, so a missing IREF raises the threshold
xmh1 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh2 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh3 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml1 IPL VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2 IPL VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIAS COPIES
* main unit too: a shorter L shifts Vth and puts the ratio 35 % off
xmt1 IPT VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 IPT VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd1 IPD VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 IPD VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 IPB VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 IPB VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme1 IPE VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme2 IPE VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1 IPS VG MS VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ two units in series, Ip/8
xms2 MS VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* Pulling VG down from outside leaves the Miller cap holding X low, so the clamp then pulls VG
* back up and the core collapses. The leg therefore drives the clamp instead: it biases the
* clamp through IPB and lifts VA above VB, and the clamp slews VG down with X in place.
xsw1 SW1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ six in series, always on, about 0.18 uA
xsw2 SW2 VSS SW1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 SW3 VSS SW2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 SW4 VSS SW3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5 SW5 VSS SW4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6 XS VSS SW5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd XS XS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=2 ps=2               $ small gates keep XS fast
xsn PD XS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58    $ 15 times the weak current
xsp PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb IPB PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ clamp bias, 120 times the weak current
xsa VA PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ a quarter of PD into Q1

* DETECTOR
* Once 8 times the copy exceeds the weak current (Ip 0.7 to 2.3 uA over the corners), XS is
* starved and the leg turns off; the weak current and the copy are all that flow afterwards.
xdc1 DM VG DC VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ two in series, about Ip/64
xdc2 DC VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm DM DM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2                 $ small gates: the copy current is only tens of nA
xdk XS DM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ptat
