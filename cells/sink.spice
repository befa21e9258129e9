.subckt sink VDD VSS LED IREF RANGE OTP ISUB IX IS SET FB GATE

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
xnxb01 AX IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2 uA Ix copy
xnxt01 PX IREF AX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xnxb02 AX IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxt02 PX IREF AX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxb03 AX IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxt03 PX IREF AX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxb04 AX IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxt04 PX IREF AX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
xrset01 SET RS1 sky130_fd_pr__res_generic_po w=2 l=60.5    $ 1.5 kohm unit, 121 um2
xrset02 RS1 RS2 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset03 RS2 RS3 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset04 RS3 RS4 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset05 RS4 RS5 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset06 RS5 RS6 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset07 RS6 RS7 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset08 RS7 RS8 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset09 RS8 RS9 sky130_fd_pr__res_generic_po w=2 l=60.5
xrset10 RS9 VSS sky130_fd_pr__res_generic_po w=2 l=60.5

* IX OUTPUT
xpxb01 BX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ set-chain unit at 1 uA
xpxt01 PX PX BX VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ top: L 8 for low DIBL
xpxb02 BX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpxt02 PX PX BX VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpob01 BO PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2 uA out
xpot01 IX PX BO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ top: L 8 for low DIBL
xpob02 BO PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpot02 IX PX BO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IREF-PRESENT DETECTOR
* IREF/10 (1 uA) against IS (0.5 uA): DET goes high once IREF exceeds 5 uA
xnib01 AI IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ IREF unit
xnit01 IS IS AI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xndb01 AD IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 0.5 uA pull-down
xndt01 DET IS AD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ top: lvt, VGS below the bottom's
xpcb01 BD PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ IREF/10 pull-up
xpct01 DET PX BD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ top: L 8 for low DIBL

* CONTROL LOGIC
* Minimum-size gates; SEL10 and SEL2 also drive the range switches' gates
xpi1 OKB DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ OKB: IREF absent
xni1 OKB DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg1a G1M OKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ EN: IREF present and no OTP; series PMOS doubled
xpg1b EN OTP G1M VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng1a EN OKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* SHUTDOWN
xnpdg GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ holds GATE low in shutdown, sinks the 10 uA pull-up

* OUTPUT DEVICE
* One device for both ranges: a range change only moves FB, so no gate charge is shared
xo LED GATE S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=80 ad=1160 as=1160 pd=8046 ps=8046    $ W/L 8000: gate 1.22 V at slow, -40 C, 10 mA

* RANGE SWITCHES
* In series with the sense arrays, inside the Kelvin loop; both open in shutdown, which blocks the
* output device's leakage at 150 C
xsw10 S SEL10 S10 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=440 ps=440    $ about 3 ohm at slow, -40 C: 30 mV of headroom at 10 mA
xsw2 S SEL2 S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=88 ps=88    $ about 15 ohm: 30 mV at 2 mA

* SENSE ARRAYS
xrs10_001 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5    $ 15 ohm, 100 units: 0.15 V at 10 mA
xrs10_002 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_003 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_004 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_005 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_006 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_007 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_008 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_009 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_010 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_011 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_012 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_013 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_014 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_015 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_016 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_017 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_018 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_019 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_020 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_021 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_022 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_023 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_024 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_025 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_026 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_027 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_028 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_029 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_030 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_031 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_032 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_033 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_034 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_035 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_036 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_037 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_038 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_039 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_040 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_041 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_042 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_043 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_044 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_045 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_046 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_047 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_048 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_049 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_050 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_051 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_052 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_053 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_054 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_055 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_056 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_057 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_058 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_059 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_060 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_061 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_062 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_063 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_064 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_065 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_066 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_067 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_068 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_069 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_070 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_071 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_072 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_073 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_074 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_075 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_076 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_077 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_078 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_079 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_080 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_081 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_082 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_083 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_084 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_085 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_086 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_087 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_088 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_089 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_090 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_091 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_092 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_093 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_094 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_095 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_096 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_097 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_098 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_099 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs10_100 S10 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_01 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5    $ 75 ohm, 20 units: 0.15 V at 2 mA
xrs2_02 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_03 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_04 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_05 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_06 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_07 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_08 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_09 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_10 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_11 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_12 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_13 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_14 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_15 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_16 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_17 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_18 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_19 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5
xrs2_20 S2 VSS sky130_fd_pr__res_generic_po w=2 l=60.5

* KELVIN FB MUX
* FB carries no DC current, so the switches only need to stay on at 0.18 V
xnfb10 S10 RNG FB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ NMOS only: FB below 0.2 V
xnfb2 S2 RNGB FB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends sink
