.subckt otp_cmp VDD VSS VP IPH IX IT OK VON OTP

* LADDER
xq3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40    $ pedestal, one pnp unit
* Ron 2 and Rth 5 units of 3.06 kohm: w 4 takes 11 contacts an end, 2 x 13 ohm = 0.9 % of a unit
xron1 E3 RON1 sky130_fd_pr__res_generic_po w=4 l=254    $ 6.1 kohm: VON = VP at 90 C
xron2 RON1 VON sky130_fd_pr__res_generic_po w=4 l=254
xrth1 VON RTH1 sky130_fd_pr__res_generic_po w=4 l=254    $ 15.3 kohm up to IX (VTH): Ix Rth = 31 mV
xrth2 RTH1 RTH2 sky130_fd_pr__res_generic_po w=4 l=254
xrth3 RTH2 RTH3 sky130_fd_pr__res_generic_po w=4 l=254
xrth4 RTH3 RTH4 sky130_fd_pr__res_generic_po w=4 l=254
xrth5 RTH4 IX sky130_fd_pr__res_generic_po w=4 l=254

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

* NAND AND BUFFER
* OK low (IREF absent or just back) holds OTP low and Ih at the ladder top: with Ix missing the
* threshold drops 16 C, and a trip taken then would hold the sink off down to the release.
xni OTPB O1 NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ weak: O1 low is 0.35 V hot
xne NS OK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ series, wide enough not to shift the threshold
xpi OTPB O1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ W/L 0.5 against the NMOS at 0.25
xpe OTPB OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb OTP OTPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ buffer: drives the sink's gate pull-downs
xpb OTP OTPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ twice the NMOS width
.ends otp_cmp
