.subckt clamp_amp VDD VSS INP INN OUT IB

* BIAS
* unit 2/4 carries 0.5 uA: diode 2 uA, tail 0.5 uA, second stage 3 uA
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS FILTER
* IB is a copy of VG, so the second-stage current moves with OUT: a positive local loop of
* about 0.7 that eats the phase margin. The mirror gates are low-passed at 240 kHz to cut it.
* high_po units of 53.7 kohm (0.59 kohm heads + 47.8 um of 0.35 um poly): 20 times shorter than generic poly
xrf1 IB RF1 VSS sky130_fd_pr__res_high_po_0p35 l=47.8                 $ 107 kohm in two units, 0.7 us with the caps
xrf2 RF1 IBF VSS sky130_fd_pr__res_high_po_0p35 l=47.8
xcf1 VSS IBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ 3.3 pF each; lvt stays inverted at slow, -40 C
xcf2 VSS IBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt1 TAIL IBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* lvt: the tail keeps its headroom at 0.49 V common mode; 4 x 25/2 a side, 200 um2 for offset
xm1a D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1b D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1c D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1d D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2a X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2b X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2c X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2d X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* LOAD MIRROR
* lvt keeps X above the pair's sources at 1.62 V and -40 C; long L for offset
xm3a D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a X D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b X D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
xm6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wider puts X near VDD when hot and unbalances the mirror
xm7a OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7b OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7c OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7d OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7e OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7f OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
xcc X CZ sky130_fd_pr__cap_mim_m3_1 w=35 l=35                    $ 2.45 pF Miller
xrz1 CZ RZ1 VSS sky130_fd_pr__res_high_po_0p35 l=47.8            $ 215 kohm in four units: LHP zero near the crossover for phase lead
xrz2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po_0p35 l=47.8
xrz3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po_0p35 l=47.8
xrz4 RZ3 OUT VSS sky130_fd_pr__res_high_po_0p35 l=47.8

.ends clamp_amp
