.subckt ptat VDD VSS VA VB VG IPC IPH IPT IPD IPB IPE IPS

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

* R1, three 6.95 kohm units
xr1_1 VB R1A sky130_fd_pr__res_generic_po w=1.7 l=237
xr1_2 R1A R1B sky130_fd_pr__res_generic_po w=1.7 l=237
xr1_3 R1B E2 sky130_fd_pr__res_generic_po w=1.7 l=237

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
xmc1 IPC VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 IPC VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc3 IPC VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 IPC VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh1 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh2 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh3 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh4 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh5 IPH VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
xms1 IPS VG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=11 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ half unit, Ip/8

* START-UP
* Pulling VG down from outside leaves the Miller cap holding X low, so the clamp then pulls VG
* back up and the core collapses. The leg therefore drives the clamp instead: it biases the
* clamp through IPB and lifts VA above VB, and the clamp slews VG down with X in place.
xsw1 SW1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ always on, about 0.2 uA
xsw2 SW2 VSS SW1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 SW3 VSS SW2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 XS VSS SW3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd XS XS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2                 $ short L keeps XS fast
xsn PD XS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 20 times the weak current
xsp PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb IPB PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ clamp bias, about 10 uA while starting
xsa VA PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ about 1.3 uA into Q1

* DETECTOR
* Once 4 Ip/32 exceeds the weak current (Ip about 1 uA), XS is starved and the leg turns off.
xdc DM VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ Ip/32
xdm DM DM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdk XS DM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ptat
