uvlo block: VDD ramped 1.1 to 1.8 V and back over 400 us; the rising and falling thresholds
vdd vdd 0 pwl(0 1.1 200u 1.8 220u 1.8 420u 1.1)

* DRIVER: the PTAT core and its clamp give VA and IPS; IPS feeds the mirror's IS unit as in the
* top, and the core's other copies run into ground
xptat vdd 0 va vb vg vp iph ipl ipt ipd ipb ipe ips ptat
xclamp vdd 0 vb va vg ipb clamp_amp
xisb ais ips 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xist ips ips ais 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vph iph 0 0
vpl ipl 0 0.7
vpt ipt 0 0
vpd ipd 0 0
vpe ipe 0 0
cvp vp 0 60f

* DUT, loaded by the supervisor's OK gate and the wire
xdut vdd 0 ips va uvg uvlo
xpl okb uvg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl okb uvg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cuvg uvg 0 30f

.control
* 100 ns max step: 0.35 mV of VDD a step
tran 100n 420u 0 100n
let half = 0.5*v(vdd)
meas tran v_rise find v(vdd) when v(uvg)=half rise=last td=20u to=210u
meas tran v_fall find v(vdd) when v(uvg)=half fall=1 td=210u
meas tran v_guard find v(vdd) when v(xdut.gb)=half fall=last td=20u to=210u
let hyst_mv = 1000*(v_rise - v_fall)
print hyst_mv
meas tran i_uvlo avg i(vdd) from=200u to=220u
.endc
.end
