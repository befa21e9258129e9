.subckt otp_cmp VDD VSS VP IPH IX IT ITR OK RST TM TCLR TD4 TD3 TD2 TD1 TD0 VON OTP TMH LDA

* LADDER
* IPL (two core units, PTAT) enters at the top and Ix (the trim DAC below, 0.5 uA at mid-scale, bench)
* leaves there, so a short or missing IREF raises the threshold: such a part trips late, never early.
* Ix Rth also moves against VBE3 over the res corners.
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

* TRIM DAC
* Ix is the DAC: ITR (IREF/40 from the sink) into a diode of 8 units sets 31.25 nA a unit, and the
* code's units sink it from the ladder top, so mid-scale 10000 takes the untrimmed 0.5 uA and a short
* IREF still raises the threshold. One LSB is 31 nA on 34 kohm plus VBE3's share, 0.37-0.50 C over
* the corners; a larger one would need more than 0.5 uA at mid-scale, which moves every untrimmed
* trip. A unit is steered between the ladder top and VDD (the dummy node), never cut.
* Units W 2 L 20 (40 um2, the kit's longest nfet_01v8 model): about 2 % sigma a unit.
xdd1 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ diode, 8 units at ITR / 8
xdd2 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd3 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd4 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd5 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd6 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd7 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd8 ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu0_01 DA0 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ bit 0: 1 unit
xdu1_01 DA1 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ bit 1: 2 units
xdu1_02 DA1 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu2_01 DA2 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ bit 2: 4 units
xdu2_02 DA2 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu2_03 DA2 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu2_04 DA2 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3_01 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ bit 3: 8 units
xdu3_02 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3_03 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3_04 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3_05 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3_06 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3_07 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3_08 DA3 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_01 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ bit 4: 16 units
xdu4_02 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_03 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_04 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_05 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_06 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_07 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_08 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_09 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_10 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_11 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_12 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_13 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_14 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_15 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu4_16 DA4 ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Half an LSB in trim mode: two units in series are one unit of twice the length, so the
* search's threshold sits half an LSB under the code's own and a search whose decisions are all
* right ends within half an LSB of VP (a trial after a tripped one may not be: doc/datasheet.md).
xdh1 DH ITR HM VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ half unit, upper
xdh2 HM ITR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ half unit, lower
* Steering: L 0.5 keeps an off switch's leakage to 0.14 nA at 150 C (fast), 0.5 % of an LSB
xdl0 DA0 TD0 IX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ to the ladder top while TD = 1
xdv0 DA0 TDB0 VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ to the dummy node while TD = 0
xdl1 DA1 TD1 IX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv1 DA1 TDB1 VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl2 DA2 TD2 IX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv2 DA2 TDB2 VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl3 DA3 TD3 IX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv3 DA3 TDB3 VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl4 DA4 TD4 IX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv4 DA4 TDB4 VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlh DH TM IX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ half LSB on the ladder in trim mode
xdvh DH TMB VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdin0 TDB0 TD0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ local complements of the code
xdip0 TDB0 TD0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin1 TDB1 TD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip1 TDB1 TD1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin2 TDB2 TD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip2 TDB2 TD2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin3 TDB3 TD3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip3 TDB3 TD3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin4 TDB4 TD4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip4 TDB4 TD4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Transparent while OK is high and TM low, so the comparator and the Ih steering form the usual
* regenerative trip. OK low (IREF absent or returning, core not yet settled) freezes the state both
* ways: a trip taken is never cleared by an IREF gap, and none is set before VP has settled. Trim
* mode freezes it too, so leaving trim mode gives back the state found on entry. RST (core not
* running) clears it at power-up. It stays frozen for 0.5-1.7 us after trim mode (TMR low), while the
* comparator settles on the steering that the restored state gives; released at once, it would read
* the trim latch's steering and clear a trip taken in the hysteresis band. LDA low (a trim load and
* a few us after it, from the supervisor's one-shot) holds off the set alone: the bits of a load do
* not reach the DAC at the same instant, and 10000 to 01111 can pass through 11111, the lowest
* threshold.
xkp1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ weak keepers
xkn1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Power-up bias: without it a mismatch sample could power up set inside the band and, with VDD
* stepped on, stay set if the RST pulse came late; the caps pull QB up and hold Q down with VDD.
xcqb VDD QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 30 fF, QB to VDD
xcq VSS Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 30 fF, Q to VSS
xns1 QB OK NS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ set: OK, DEC, TMR and LDA
xns2 NS DEC NS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns3 NS2 TMR NS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns4 NS3 LDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ set held off after a trim load
xnc1 Q OK NC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ clear: OK, not DEC and TMR
xnc2 NC DECB NC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc3 NC2 TMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ power-up clear

* TRIM LATCH
* In trim mode OTP shows this latch and the Ih steering follows it. TCLR high clears it (Ih back at
* the ladder top); once TCLR falls the comparator decides as it does in operation, and a trip snaps
* through the steering and holds, so trim and trip are the same event. Held clear outside trim mode.
xtmn TMB TM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ TMB
xtmp TMB TM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp1 TGM TCLR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ TGO = TM and not TCLR
xtgp2 TGO TMB TGM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgn1 TGO TCLR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgn2 TGO TMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtcn TCL TGO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ TCL: clear
xtcp TCL TGO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp3 QT QTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ weak keepers
xkn3 QT QTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp4 QTB QT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn4 QTB QT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts1 QTB TGO TS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ set: TGO, OK and DEC
xts2 TS1 OK TS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts3 TS2 DEC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtc1 QT TCL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ clear: TCLR, not TM, or RST
xtc2 QT RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM MODE HELD
* TMH is high in trim mode and 0.5-1.7 us after it; it holds the state latch and the supervisor's enable.
xfp1 TMW TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ weak charge after trim mode, two in series
xfp2 TMD TM TMW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn TMD TM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ fast discharge on entry
xfc VSS TMD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 0.45 pF
xfin TMH TMD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfip TMH TMD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfrn TMR TMH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ TMR: state latch enabled
xfrp TMR TMH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BUFFER
* OTPB = not (TM and QT, or not TM and Q): the state latch in operation, the trim latch in trim mode
xan1 OTPB TM AN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan2 AN1 QT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan3 OTPB TMB AN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan4 AN2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xap1 AP TM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap2 AP QT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap3 OTPB TMB AP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap4 OTPB Q AP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb OTP OTPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ drives the supervisor's gates and the pin
xpb OTP OTPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends otp_cmp
