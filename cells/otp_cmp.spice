.subckt otp_cmp VDD VSS IPC IPH IX IT VP VON OTP

* VP STRING
* Ip enters through a one-square link so that VP is read at the string top, where no current flows out
xrl IPC VP sky130_fd_pr__res_generic_po w=1.7 l=1.7    $ one square, 50 ohm
xrp1 VP RP1 sky130_fd_pr__res_generic_po w=1.7 l=237    $ 20 R1 units: VP = (20/3) dVBE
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

* LADDER
xq3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40    $ pedestal, one pnp unit
xron1 E3 RON1 sky130_fd_pr__res_generic_po w=1.7 l=27    $ 8 units, 6.3 kohm: VON = VP at 90 C
xron2 RON1 RON2 sky130_fd_pr__res_generic_po w=1.7 l=27
xron3 RON2 RON3 sky130_fd_pr__res_generic_po w=1.7 l=27
xron4 RON3 RON4 sky130_fd_pr__res_generic_po w=1.7 l=27
xron5 RON4 RON5 sky130_fd_pr__res_generic_po w=1.7 l=27
xron6 RON5 RON6 sky130_fd_pr__res_generic_po w=1.7 l=27
xron7 RON6 RON7 sky130_fd_pr__res_generic_po w=1.7 l=27
xron8 RON7 VON sky130_fd_pr__res_generic_po w=1.7 l=27
xrth1 VON RTH1 sky130_fd_pr__res_generic_po w=1.7 l=27    $ 20 units, 15.8 kohm up to IX (VTH): Ix Rth = 32 mV
xrth2 RTH1 RTH2 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth3 RTH2 RTH3 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth4 RTH3 RTH4 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth5 RTH4 RTH5 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth6 RTH5 RTH6 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth7 RTH6 RTH7 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth8 RTH7 RTH8 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth9 RTH8 RTH9 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth10 RTH9 RTH10 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth11 RTH10 RTH11 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth12 RTH11 RTH12 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth13 RTH12 RTH13 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth14 RTH13 RTH14 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth15 RTH14 RTH15 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth16 RTH15 RTH16 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth17 RTH16 RTH17 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth18 RTH17 RTH18 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth19 RTH18 RTH19 sky130_fd_pr__res_generic_po w=1.7 l=27
xrth20 RTH19 IX sky130_fd_pr__res_generic_po w=1.7 l=27

* IH STEERING
* Ih leaves the ladder top for the tap once tripped, so Q3 and Ron always carry Ix + Ih
* lvt switches in triode keep IPH within 20 mV of the ladder (1.0 V at -40 C), so the ptat copy
* still has 0.6 V at 1.62 V; standard devices with the well at VDD needed VSG 1.35 V
xmsa IX OTP IPH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ to the top while OTP = 0, W/L 16
xmsb VON OTPB IPH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ to the tap while OTP = 1

* COMPARATOR
xmb IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 2 uA tail diode
xmt TAIL IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 1:1 tail
* lvt pair: the common mode is 0.6-0.75 V near the trip
xm1 D1 VP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ 20 um2: 0.8 mV sigma, 0.2 C
xm2 O1 IX TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ IX is the ladder top
xm3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ long load: 16 um2 for matching
xm4 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INVERTER AND BUFFER
xni OTPB O1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ weak: O1 low is 0.35 V hot
xpi OTPB O1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ W/L 0.5 against the NMOS at 0.25
xnb OTP OTPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ buffer: drives the sink's gate pull-downs
xpb OTP OTPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ twice the NMOS width
.ends otp_cmp
