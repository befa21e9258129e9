.subckt sink VDD VSS PGND LED IREF RANGE OTP ISUB ITR IS SET FB GATE OK RST TMH TL LDA RUNB

* IREF INPUT
* Each unit is a long bottom device under an lvt top device with both gates on the diode node.
* The top holds the bottom VDS near 0.18 V in every branch, so a copy tracks the diode within
* 0.3 % for outputs from 0.45 V to 1.2 V, where a plain mirror moves 2.5 % per volt.
xnrb01 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 0.5 uA unit, 32 um2: 0.4 % sigma on the 1/4 copy
xnrt01 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xnrb02 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt02 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb03 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt03 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb04 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt04 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb05 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt05 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb06 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt06 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb07 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt07 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb08 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt08 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb09 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt09 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb10 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt10 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb11 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt11 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb12 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt12 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb13 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt13 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb14 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt14 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb15 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt15 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb16 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt16 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb17 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt17 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb18 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt18 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb19 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt19 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrb20 AR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrt20 IREF IREF AR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb01 AS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2.5 uA set-chain copy
xnst01 ISUB IREF AS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xnsb02 AS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst02 ISUB IREF AS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb03 AS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst03 ISUB IREF AS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb04 AS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst04 ISUB IREF AS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb05 AS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst05 ISUB IREF AS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpb01 AP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1 uA into the PMOS diode PX
xnpt01 PX IREF AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xnpb02 AP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpt02 PX IREF AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SET CHAIN
* Self-cascoded PMOS units as above. The derate current enters at ISUB.
xpdb01 BS ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1.25 uA unit, lvt: VSG 1.1 V at slow leaves the NMOS copy 0.5 V
xpdt01 ISUB ISUB BS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ top: L 8 for low DIBL
xpdb02 BS ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdt02 ISUB ISUB BS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsb01 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ x4 copy, 10 uA into Rset
xpst01 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ top: L 8 for low DIBL
xpsb02 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpst02 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsb03 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpst03 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsb04 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpst04 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsb05 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpst05 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsb06 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpst06 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsb07 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpst07 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsb08 BC ISUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpst08 SET ISUB BC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rset 15 kohm, ten units of the sense-array unit
* Heads: 5 contacts an end at w 2, rcp1 / 2.5 a unit (58 ohm, 3.9 %), carried here; Rset and the
* sense arrays share the unit and its heads, so they cancel in the ratio. Rset returns on its own
* line to the middle of the 10 mA array's bottom bus (PGND), which carries no load current.
xrset01 SET HS01 sky130_fd_pr__res_generic_po w=2 l=60.5    $ 1.5 kohm unit, 121 um2
rhset01 HS01 RS1 mrcp1 m=2.5
xrset02 RS1 HS02 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset02 HS02 RS2 mrcp1 m=2.5
xrset03 RS2 HS03 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset03 HS03 RS3 mrcp1 m=2.5
xrset04 RS3 HS04 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset04 HS04 RS4 mrcp1 m=2.5
xrset05 RS4 HS05 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset05 HS05 RS5 mrcp1 m=2.5
xrset06 RS5 HS06 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset06 HS06 RS6 mrcp1 m=2.5
xrset07 RS6 HS07 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset07 HS07 RS7 mrcp1 m=2.5
xrset08 RS7 HS08 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset08 HS08 RS8 mrcp1 m=2.5
xrset09 RS8 HS09 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset09 HS09 RS9 mrcp1 m=2.5
xrset10 RS9 HS10 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset10 HS10 PGND mrcp1 m=2.5

* PX DIODE
xpxb01 BX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ set-chain unit at 1 uA
xpxt01 PX PX BX VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ top: L 8 for low DIBL
* ITR, the comparator's trim DAC feed: four PX units in series, one unit of four times the length
* with a common gate and well, so 0.25 uA (IREF/40) passes as a current; the DAC splits it there.
xptb1 BT1 PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ PX unit 1
xptt1 CT1 PX BT1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptb2 BT2 PX CT1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ PX unit 2
xptt2 CT2 PX BT2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptb3 BT3 PX CT2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ PX unit 3
xptt3 CT3 PX BT3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptb4 BT4 PX CT3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ PX unit 4
xptt4 ITR PX BT4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IREF-PRESENT DETECTOR
* IREF/10 (1 uA) against IS (0.5 uA): DET goes high once IREF exceeds 5 uA
xnib01 AI IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ IREF unit
xnit01 IS IS AI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xndb01 AD IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 0.5 uA pull-down
xndt01 DET IS AD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xpcb01 BD PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ IREF/10 pull-up
xpct01 DET PX BD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ top: L 8 for low DIBL
* Core running: until IS flows, a weak pull-up holds NRUN high and NRUN holds DET low. Without it DET
* floated up with VDD before the core ran (no IS, no IREF), and IREF alone raised DET before IS
* came, so OK rose while VP overshot to 1.2 V in the core's start and OTP pulsed.
xnrun NRUN IS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 4 IS in saturation: beats the pull-up once IS is a third up
* lvt pull-ups and hold device: they conduct from about 0.5 V of supply, as DET's pull-up does
xprn1 PR1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ three in series, always on
xprn2 PR2 VSS PR1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprn3 NRUN VSS PR2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndr DET NRUN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ holds DET low while the core is off
xpir RUNB NRUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ RST: NRUN buffered for the comparator
xnir RUNB NRUN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpis RST RUNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnis RST RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RUNB (VDD up and the core running) is also the trim logic's active-low reset.

* TRIM LOAD HOLD-OFF
* TL (a trim load) holds LDC at VDD; once it falls, half of IS (the core's own current, there
* whenever the core runs, IREF or not) discharges 0.9 pF, and LDA stays low, holding off the
* comparator's set but not its clear, until LDC falls through the first inverter's threshold:
* 3.0-3.4 us after the load. The register takes its code at TL's falling edge, so the hold-off is
* on when the DAC's bits move. At power-up LDC starts discharged, so LDA holds nothing off.
xltn TLB TL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ TLB
xltp TLB TL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcp LDC TLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ precharge: 0.9 pF in a few ns, against the 0.25 uA discharge
xlb1 AL1 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ two IS units in series, one of twice the length
xlb2 AL2 IS AL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt LDC IS AL2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xlc VSS LDC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 0.9 pF, inverted while LDC is high
xlin1 LD1 LDC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ L 0.5: little shoot-through on the slow ramp
xlip1 LD1 LDC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin2 LD2 LD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ sharpens the edge
xlip2 LD2 LD1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlin3 LDA LD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ LDA: the set may act
xlip3 LDA LD2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL LOGIC
* Minimum-size gates; SEL10 and SEL2 also drive the range switches' gates
xpi1 OKB DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ OKB: IREF absent or core off
xni1 OKB DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg1a G1M OEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ EN: OK for some time and no OTP; series PMOS doubled
xpg1b EN OTP G1M VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng1a EN OEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng1b EN OTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ ENB
xni2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi3 RNGB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ RANGE buffer
xni3 RNGB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi4 RNG RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ RNG
xni4 RNG RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg2a G2M ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ SEL10: EN and RANGE
xpg2b SEL10 RNGB G2M VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng2a SEL10 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng2b SEL10 RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg3a G3M ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ SEL2: EN and not RANGE
xpg3b SEL2 RNG G3M VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng3a SEL2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng3b SEL2 RNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OK TO THE COMPARATOR
* OK rises 9-12 us after DET: IREF present and the core running. VP settles 4-6 us after the core
* runs (every corner, -40 and 126 C), and a decision taken earlier latched a false trip near the
* trip point. The delay is an IREF copy into a MOS capacitor, so it does not move with temperature.
xpot1 ODT PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ two in series, about IREF/30
xpot2 ODS PX ODT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpos ODL OKB ODS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ on while DET is high
xno ODL OKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ fast discharge
xco1 VSS ODL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 0.9 pF each, inverted while ODL is high
xco2 VSS ODL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xco3 VSS ODL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xco4 VSS ODL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpi5 ODB ODL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni5 ODB ODL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi6 OK ODB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni6 OK ODB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT ENABLE AFTER OK
* The enable waits 0.6-0.8 us more, so the comparator's first decision reaches OTP before the
* output may conduct; it falls with OK at once. Trim mode (TMH, held 0.5-1.7 us after it) holds it off,
* and the enable then waits the same time again, so the comparator's restored state reaches OTP first.
xpe3 OEM TMH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ off in trim mode
xpe1 OEL ODB OEM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak charge
xne1 OEL ODB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne3 OEL TMH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xce1 VSS OEL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 0.2 pF
xpe2 OEB OEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne2 OEB OEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SHUTDOWN
xnpdg GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ holds GATE low in shutdown, sinks the 10 uA pull-up
* Soft start: the set chain's gates sit at VDD in shutdown, and on enable its own 2.5 uA pulls them
* down, so SET ramps over 2-3 us. A held-down GATE released onto a settled SET overshot 25-60 %.
xpsoft ISUB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ L 1 for low leakage hot

* OUTPUT DEVICE
* One device for both ranges: a range change only moves FB, so no gate charge is shared
rwd LED LEDD sky130_fd_pr__res_generic_m4 w=50 l=40    $ pad to drain bus, 0.04 ohm
cwg GATE VSS 0.2p    $ gate bus along the 80 fingers
xo LEDD GATE S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=80 ad=1160 as=1160 pd=8046 ps=8046    $ W/L 8000: gate 1.22 V at slow, -40 C, 10 mA

* RANGE SWITCHES
* In series with the sense arrays, inside the Kelvin loop; both open in shutdown, which blocks the
* output device's leakage at 150 C
xsw10 S SEL10 S10 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=440 ps=440    $ about 3 ohm at slow, -40 C: 30 mV of headroom at 10 mA
xsw2 S SEL2 S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=88 ps=88    $ about 15 ohm: 30 mV at 2 mA

* SENSE ARRAYS
* Floorplan: each array is a row of units between a top and a bottom bus on metal 3 and 4, with FB
* tapped at the middle of the top bus and Rset returned at the middle of the bottom bus. The bus
* pieces between those taps and the units are inside the sense resistance: estimated below as
* metal 4, 0.02 ohm each for the 10 mA array (0.27 % of 15 ohm) and 0.05 ohm for the 2 mA one.
rwt10 S10 S10U sky130_fd_pr__res_generic_m4 w=60 l=25    $ top bus, tap to units
rwb10 PB PGND sky130_fd_pr__res_generic_m4 w=60 l=25     $ bottom bus, units to the Kelvin point
rwt2 S2 S2U sky130_fd_pr__res_generic_m4 w=20 l=20
cw10 S10 VSS 0.4p    $ bus capacitance
cw2 S2 VSS 0.1p
xrs10_001 S10U H10_001 sky130_fd_pr__res_generic_po w=2 l=60.5    $ 15 ohm, 100 units: 0.15 V at 10 mA
rh10_001 H10_001 PB mrcp1 m=2.5
xrs10_002 S10U H10_002 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_002 H10_002 PB mrcp1 m=2.5
xrs10_003 S10U H10_003 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_003 H10_003 PB mrcp1 m=2.5
xrs10_004 S10U H10_004 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_004 H10_004 PB mrcp1 m=2.5
xrs10_005 S10U H10_005 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_005 H10_005 PB mrcp1 m=2.5
xrs10_006 S10U H10_006 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_006 H10_006 PB mrcp1 m=2.5
xrs10_007 S10U H10_007 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_007 H10_007 PB mrcp1 m=2.5
xrs10_008 S10U H10_008 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_008 H10_008 PB mrcp1 m=2.5
xrs10_009 S10U H10_009 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_009 H10_009 PB mrcp1 m=2.5
xrs10_010 S10U H10_010 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_010 H10_010 PB mrcp1 m=2.5
xrs10_011 S10U H10_011 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_011 H10_011 PB mrcp1 m=2.5
xrs10_012 S10U H10_012 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_012 H10_012 PB mrcp1 m=2.5
xrs10_013 S10U H10_013 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_013 H10_013 PB mrcp1 m=2.5
xrs10_014 S10U H10_014 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_014 H10_014 PB mrcp1 m=2.5
xrs10_015 S10U H10_015 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_015 H10_015 PB mrcp1 m=2.5
xrs10_016 S10U H10_016 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_016 H10_016 PB mrcp1 m=2.5
xrs10_017 S10U H10_017 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_017 H10_017 PB mrcp1 m=2.5
xrs10_018 S10U H10_018 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_018 H10_018 PB mrcp1 m=2.5
xrs10_019 S10U H10_019 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_019 H10_019 PB mrcp1 m=2.5
xrs10_020 S10U H10_020 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_020 H10_020 PB mrcp1 m=2.5
xrs10_021 S10U H10_021 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_021 H10_021 PB mrcp1 m=2.5
xrs10_022 S10U H10_022 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_022 H10_022 PB mrcp1 m=2.5
xrs10_023 S10U H10_023 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_023 H10_023 PB mrcp1 m=2.5
xrs10_024 S10U H10_024 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_024 H10_024 PB mrcp1 m=2.5
xrs10_025 S10U H10_025 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_025 H10_025 PB mrcp1 m=2.5
xrs10_026 S10U H10_026 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_026 H10_026 PB mrcp1 m=2.5
xrs10_027 S10U H10_027 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_027 H10_027 PB mrcp1 m=2.5
xrs10_028 S10U H10_028 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_028 H10_028 PB mrcp1 m=2.5
xrs10_029 S10U H10_029 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_029 H10_029 PB mrcp1 m=2.5
xrs10_030 S10U H10_030 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_030 H10_030 PB mrcp1 m=2.5
xrs10_031 S10U H10_031 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_031 H10_031 PB mrcp1 m=2.5
xrs10_032 S10U H10_032 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_032 H10_032 PB mrcp1 m=2.5
xrs10_033 S10U H10_033 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_033 H10_033 PB mrcp1 m=2.5
xrs10_034 S10U H10_034 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_034 H10_034 PB mrcp1 m=2.5
xrs10_035 S10U H10_035 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_035 H10_035 PB mrcp1 m=2.5
xrs10_036 S10U H10_036 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_036 H10_036 PB mrcp1 m=2.5
xrs10_037 S10U H10_037 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_037 H10_037 PB mrcp1 m=2.5
xrs10_038 S10U H10_038 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_038 H10_038 PB mrcp1 m=2.5
xrs10_039 S10U H10_039 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_039 H10_039 PB mrcp1 m=2.5
xrs10_040 S10U H10_040 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_040 H10_040 PB mrcp1 m=2.5
xrs10_041 S10U H10_041 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_041 H10_041 PB mrcp1 m=2.5
xrs10_042 S10U H10_042 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_042 H10_042 PB mrcp1 m=2.5
xrs10_043 S10U H10_043 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_043 H10_043 PB mrcp1 m=2.5
xrs10_044 S10U H10_044 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_044 H10_044 PB mrcp1 m=2.5
xrs10_045 S10U H10_045 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_045 H10_045 PB mrcp1 m=2.5
xrs10_046 S10U H10_046 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_046 H10_046 PB mrcp1 m=2.5
xrs10_047 S10U H10_047 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_047 H10_047 PB mrcp1 m=2.5
xrs10_048 S10U H10_048 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_048 H10_048 PB mrcp1 m=2.5
xrs10_049 S10U H10_049 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_049 H10_049 PB mrcp1 m=2.5
xrs10_050 S10U H10_050 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_050 H10_050 PB mrcp1 m=2.5
xrs10_051 S10U H10_051 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_051 H10_051 PB mrcp1 m=2.5
xrs10_052 S10U H10_052 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_052 H10_052 PB mrcp1 m=2.5
xrs10_053 S10U H10_053 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_053 H10_053 PB mrcp1 m=2.5
xrs10_054 S10U H10_054 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_054 H10_054 PB mrcp1 m=2.5
xrs10_055 S10U H10_055 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_055 H10_055 PB mrcp1 m=2.5
xrs10_056 S10U H10_056 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_056 H10_056 PB mrcp1 m=2.5
xrs10_057 S10U H10_057 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_057 H10_057 PB mrcp1 m=2.5
xrs10_058 S10U H10_058 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_058 H10_058 PB mrcp1 m=2.5
xrs10_059 S10U H10_059 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_059 H10_059 PB mrcp1 m=2.5
xrs10_060 S10U H10_060 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_060 H10_060 PB mrcp1 m=2.5
xrs10_061 S10U H10_061 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_061 H10_061 PB mrcp1 m=2.5
xrs10_062 S10U H10_062 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_062 H10_062 PB mrcp1 m=2.5
xrs10_063 S10U H10_063 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_063 H10_063 PB mrcp1 m=2.5
xrs10_064 S10U H10_064 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_064 H10_064 PB mrcp1 m=2.5
xrs10_065 S10U H10_065 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_065 H10_065 PB mrcp1 m=2.5
xrs10_066 S10U H10_066 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_066 H10_066 PB mrcp1 m=2.5
xrs10_067 S10U H10_067 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_067 H10_067 PB mrcp1 m=2.5
xrs10_068 S10U H10_068 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_068 H10_068 PB mrcp1 m=2.5
xrs10_069 S10U H10_069 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_069 H10_069 PB mrcp1 m=2.5
xrs10_070 S10U H10_070 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_070 H10_070 PB mrcp1 m=2.5
xrs10_071 S10U H10_071 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_071 H10_071 PB mrcp1 m=2.5
xrs10_072 S10U H10_072 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_072 H10_072 PB mrcp1 m=2.5
xrs10_073 S10U H10_073 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_073 H10_073 PB mrcp1 m=2.5
xrs10_074 S10U H10_074 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_074 H10_074 PB mrcp1 m=2.5
xrs10_075 S10U H10_075 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_075 H10_075 PB mrcp1 m=2.5
xrs10_076 S10U H10_076 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_076 H10_076 PB mrcp1 m=2.5
xrs10_077 S10U H10_077 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_077 H10_077 PB mrcp1 m=2.5
xrs10_078 S10U H10_078 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_078 H10_078 PB mrcp1 m=2.5
xrs10_079 S10U H10_079 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_079 H10_079 PB mrcp1 m=2.5
xrs10_080 S10U H10_080 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_080 H10_080 PB mrcp1 m=2.5
xrs10_081 S10U H10_081 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_081 H10_081 PB mrcp1 m=2.5
xrs10_082 S10U H10_082 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_082 H10_082 PB mrcp1 m=2.5
xrs10_083 S10U H10_083 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_083 H10_083 PB mrcp1 m=2.5
xrs10_084 S10U H10_084 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_084 H10_084 PB mrcp1 m=2.5
xrs10_085 S10U H10_085 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_085 H10_085 PB mrcp1 m=2.5
xrs10_086 S10U H10_086 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_086 H10_086 PB mrcp1 m=2.5
xrs10_087 S10U H10_087 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_087 H10_087 PB mrcp1 m=2.5
xrs10_088 S10U H10_088 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_088 H10_088 PB mrcp1 m=2.5
xrs10_089 S10U H10_089 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_089 H10_089 PB mrcp1 m=2.5
xrs10_090 S10U H10_090 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_090 H10_090 PB mrcp1 m=2.5
xrs10_091 S10U H10_091 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_091 H10_091 PB mrcp1 m=2.5
xrs10_092 S10U H10_092 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_092 H10_092 PB mrcp1 m=2.5
xrs10_093 S10U H10_093 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_093 H10_093 PB mrcp1 m=2.5
xrs10_094 S10U H10_094 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_094 H10_094 PB mrcp1 m=2.5
xrs10_095 S10U H10_095 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_095 H10_095 PB mrcp1 m=2.5
xrs10_096 S10U H10_096 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_096 H10_096 PB mrcp1 m=2.5
xrs10_097 S10U H10_097 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_097 H10_097 PB mrcp1 m=2.5
xrs10_098 S10U H10_098 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_098 H10_098 PB mrcp1 m=2.5
xrs10_099 S10U H10_099 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_099 H10_099 PB mrcp1 m=2.5
xrs10_100 S10U H10_100 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_100 H10_100 PB mrcp1 m=2.5
xrs2_01 S2U H2_01 sky130_fd_pr__res_generic_po w=2 l=60.5    $ 75 ohm, 20 units: 0.15 V at 2 mA
rh2_01 H2_01 PB mrcp1 m=2.5
xrs2_02 S2U H2_02 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_02 H2_02 PB mrcp1 m=2.5
xrs2_03 S2U H2_03 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_03 H2_03 PB mrcp1 m=2.5
xrs2_04 S2U H2_04 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_04 H2_04 PB mrcp1 m=2.5
xrs2_05 S2U H2_05 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_05 H2_05 PB mrcp1 m=2.5
xrs2_06 S2U H2_06 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_06 H2_06 PB mrcp1 m=2.5
xrs2_07 S2U H2_07 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_07 H2_07 PB mrcp1 m=2.5
xrs2_08 S2U H2_08 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_08 H2_08 PB mrcp1 m=2.5
xrs2_09 S2U H2_09 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_09 H2_09 PB mrcp1 m=2.5
xrs2_10 S2U H2_10 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_10 H2_10 PB mrcp1 m=2.5
xrs2_11 S2U H2_11 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_11 H2_11 PB mrcp1 m=2.5
xrs2_12 S2U H2_12 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_12 H2_12 PB mrcp1 m=2.5
xrs2_13 S2U H2_13 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_13 H2_13 PB mrcp1 m=2.5
xrs2_14 S2U H2_14 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_14 H2_14 PB mrcp1 m=2.5
xrs2_15 S2U H2_15 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_15 H2_15 PB mrcp1 m=2.5
xrs2_16 S2U H2_16 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_16 H2_16 PB mrcp1 m=2.5
xrs2_17 S2U H2_17 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_17 H2_17 PB mrcp1 m=2.5
xrs2_18 S2U H2_18 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_18 H2_18 PB mrcp1 m=2.5
xrs2_19 S2U H2_19 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_19 H2_19 PB mrcp1 m=2.5
xrs2_20 S2U H2_20 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_20 H2_20 PB mrcp1 m=2.5

* KELVIN FB MUX
* FB carries no DC current, so the switches only need to stay on at 0.18 V
xnfb10 S10 RNG FB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ NMOS only: FB below 0.2 V
xnfb2 S2 RNGB FB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends sink
