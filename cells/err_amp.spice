.subckt err_amp VDD VSS INP INN OUT IB

* BIAS
xnb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1 uA unit, 0.12 V overdrive; IB diode of two
xnb2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1 uA into the PMOS diode
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ W/L 2: low VSD sat for the output swing

* TAIL
xpt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2 uA, two units
xpt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
xpin DIO INN TAIL VDD sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58    $ 150 um2: 0.5 mV sigma; standard Vt keeps drain room when hot
xpip X INP TAIL VDD sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* LOAD MIRROR
xnl1 DIO DIO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ W/L 1/8: low gm, so the load adds 0.25 mV sigma
xnl2 X DIO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xn2 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ short L: little gate load on X
xp2a OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA, ten units
xp2b OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2c OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2d OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2e OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2f OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2g OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2h OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2i OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2j OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
xrz X RZ sky130_fd_pr__res_generic_po w=1 l=196    $ 10 kohm: zero into the left half plane
xcc1 RZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25    $ 1.5 pF: loop UGF near 1 MHz

.ends err_amp
