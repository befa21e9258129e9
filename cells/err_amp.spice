.subckt err_amp VDD VSS INP INN OUT IB IRP IRS EN

* BIAS
xnb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1 uA unit, 0.12 V overdrive; IB diode of two
xnb2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1 uA into the PMOS diode
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ W/L 2: low VSD sat for the tail

* TAIL
xpt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2 uA, two units
xpt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
xpin DIO INN TAIL VDD sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58    $ 150 um2: 0.5 mV sigma; standard Vt keeps drain room when hot
xpip X INP TAIL VDD sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* LOAD MIRROR
xnl1 DIO DIO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ W/L 1/8: low gm, so the load adds 0.25 mV sigma
xnl2 X DIO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLASS-AB BIAS
* IRP and IRS are flat IREF copies (0.5 uA each) from the mirror. The control current enters A and,
* from a matched copy, the load diode, so the mirror sinks it again at X and no difference current
* reaches the pair as offset.
xpc IRP IRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 0.5 uA diode, L 8 for low DIBL
xpca A IRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ control current into A
xpcd DIO IRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ its twin into the load diode
xpcs VBN IRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ feeds the VBN stack
xdn2 VBN VBN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ replica of xcn
xdn1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ replica of one xno unit
xdp1 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ replica of one xpo unit
xdp2 IRS IRS P1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ replica of xcp; IRS is VBP

* FLOATING CONTROL
* Translinear loops VGS(xno) + VGS(xcn) = VGS(xdn1) + VGS(xdn2) and the same for the PMOS side
* set about 1 uA a unit (4.8 uA in the output pair at typical, 2.2-6.0 uA at slow and fast,
* blk_err_amp); the device that is not driving keeps about half of that.
xcn A VBN X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ lvt: both stacks fit in 1.62 V at -40 C
xcp X IRS A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT PAIR
* Common-source push-pull, five units a side, inside the Miller loop. The PMOS side is of regular
* VT so that A, one VSG under VDD, leaves xpca room to stay a current source when hot: with lvt
* its VSG fell to 0.13 V at ff, 150 C and the starved control current put 6 % on the sink. The
* NMOS side is lvt and long enough that X sits high over the load mirror's saturation. Into the
* gate's levels the stage gives 0.6-2.0 mA out and 0.39-0.91 mA in (blk_err_amp, three corners);
* the PMOS holds 1.35 V at 1.62 V and -40 C with 0.27 V across it.
xno1 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ W/L 2 a unit: weak inversion at idle, VGS above the load's VDSAT
xno2 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno3 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno4 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno5 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo1 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ W/L 20 a unit: 0.6 mA or more into 1.35 V at slow
xpo2 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo4 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo5 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SHUTDOWN
* EN low parks A at VDD, so the PMOS side cannot fight the sink's gate pull-down (xnpdg) with
* milliamperes; xcp then lifts X and the NMOS side pulls the gate down as well.
xpen A EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ L 0.5: its leakage into A is offset when hot

* COMPENSATION
xrz X RZ sky130_fd_pr__res_generic_po w=1 l=196    $ 10 kohm: zero into the left half plane
xcc1 RZ OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25    $ 1.25 pF: loop UGF near 1 MHz

.ends err_amp
