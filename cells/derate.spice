.subckt derate VDD VSS VP VON IB ISUB

* BIAS
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 2 uA diode, two units
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1 uA buffer tail
xmt2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1 uA OTA tail

* VON BUFFER
* NMOS pair: VON sits at 0.6-0.9 V; 20 um2 keeps the knee offset near 1 mV
xma1 D1 VONB T1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 O1 VON T1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS output keeps O1 at the load diode's level, so no systematic offset
xmo1 VONB O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 uA PTAT sink (5.6 uA at 150 C): absorbs Iex, at most 2.7 uA at 150 C, and keeps the PMOS on
xms1 VONB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 VONB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 VONB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 VONB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc1 O1 CZ1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                    $ 0.8 pF Miller
xrz1 CZ1 VONB sky130_fd_pr__res_generic_po w=1 l=40                                 $ 2 kohm zero

* VP FOLLOWER ON RDEG
* OTA: VP on the diode side so that X closes negative feedback through the follower
xmb2 D2 VP T2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb3 O2 X T2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml3 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml4 O2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc2 O2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                    $ 0.2 pF dominant pole
* lvt follower: its VDS is only about 0.15 V at 1.62 V and 150 C
xmf DF O2 X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RDEG
* twelve R1 units, 83 kohm: Iex = 1.33 uA, 53 % of the set-chain diode current, 30 K above the knee
xrd1 X RD1 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd2 RD1 RD2 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd3 RD2 RD3 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd4 RD3 RD4 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd5 RD4 RD5 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd6 RD5 RD6 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd7 RD6 RD7 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd8 RD7 RD8 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd9 RD8 RD9 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd10 RD9 RD10 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd11 RD10 RD11 sky130_fd_pr__res_generic_po w=1.7 l=237
xrd12 RD11 VONB sky130_fd_pr__res_generic_po w=1.7 l=237

* IEX MIRROR, 1:1 OUT OF ISUB
* lvt: a standard pfet needs 1.0-1.15 V of VSG, which leaves the follower no drain headroom
xmd1 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 ISUB DF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends derate
