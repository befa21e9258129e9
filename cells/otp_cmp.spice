.subckt otp_cmp VDD VSS VP IPH IX IT OK RST VON OTP

* LADDER
* IPL (two core units, PTAT) enters at the top and the sink's Ix (0.5 uA, bench) leaves there, so a
* short or missing IREF raises the threshold: such a part trips late, never early. Ix Rth also
* moves against VBE3 over the res corners.
xq3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40    $ pedestal, one pnp unit
* Ron 3 and Rth 8 units of 3.06 kohm: w 4 takes 11 contacts an end, 2 x 13 ohm = 0.9 % of a unit
xron1 E3 RON1 sky130_fd_pr__res_generic_po w=4 l=254    $ 9.2 kohm: VON = VP at 87 C
xron2 RON1 RON2 sky130_fd_pr__res_generic_po w=4 l=254
xron3 RON2 VON sky130_fd_pr__res_generic_po w=4 l=254
xrth1 VON RTH1 sky130_fd_pr__res_generic_po w=4 l=254    $ 24.5 kohm up to IX: Ih Rth = 30 C of hysteresis
xrth2 RTH1 RTH2 sky130_fd_pr__res_generic_po w=4 l=254
xrth3 RTH2 RTH3 sky130_fd_pr__res_generic_po w=4 l=254
xrth4 RTH3 RTH4 sky130_fd_pr__res_generic_po w=4 l=254
xrth5 RTH4 RTH5 sky130_fd_pr__res_generic_po w=4 l=254
xrth6 RTH5 RTH6 sky130_fd_pr__res_generic_po w=4 l=254
xrth7 RTH6 RTH7 sky130_fd_pr__res_generic_po w=4 l=254
xrth8 RTH7 IX sky130_fd_pr__res_generic_po w=4 l=254

* IH STEERING
* Ih leaves the ladder top for the tap once tripped, so Q3 and Ron always carry the same current
* lvt switches in triode keep IPH within 20 mV of the ladder (1.0 V at -40 C), so the ptat copy
* still has 0.6 V at 1.62 V; standard devices with the well at VDD needed VSG 1.35 V
xmsa IX OTP IPH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ to the top while OTP = 0, W/L 16
xmsb VON OTPB IPH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ to the tap while OTP = 1

* COMPARATOR
xmb IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 2 uA tail diode
xmt TAIL IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 1:1 tail
* lvt pair: the common mode is 0.6-0.75 V near the trip. The ladder is on the diode side and VP on
* the output side, so O1 low is the trip: when VDD is too low for the pair (below about 1.4 V) the
* side with the higher gate runs out of drain headroom first, and either way O1 falls, so a part
* powered up hot never reads cool.
xm1 D1 IX TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ 20 um2: 0.8 mV sigma, 0.2 C
xm2 O1 VP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ long load: 16 um2 for matching
xm4 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DECISION
xni DEC O1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ weak: O1 low is 0.35 V hot
xpi DEC O1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ W/L 0.5 against the NMOS at 0.25
xnd DECB DEC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd DECB DEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STATE LATCH
* Transparent while OK is high, so the comparator and the Ih steering form the usual regenerative
* trip. OK low (IREF absent or returning, core not yet settled) freezes the state both ways: a trip
* taken is never cleared by an IREF gap, and none is set before VP has settled. RST (core not
* running) clears it at power-up.
xkp1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ weak keepers
xkn1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns1 QB OK NS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ set: OK and DEC
xns2 NS DEC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc1 Q OK NC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ clear: OK and not DEC
xnc2 NC DECB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ power-up clear

* OUTPUT BUFFER
xno OTPB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo OTPB Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb OTP OTPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ drives the sink's gates and the pin
xpb OTP OTPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends otp_cmp
