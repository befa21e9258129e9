err_amp block: peak output currents of the class-AB stage at the output gate's levels, and its idle
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}    $ rail for the bench currents
ven en 0 {vdd}
vinp inp 0 0.15        $ SET

* PEAK: the output gate held by vout, FB 50 mV off SET either way
ib vbias ib dc 2u      $ the core's IPE
irp irp 0 dc 0.5u      $ the mirror's two flat IREF copies
irs irs 0 dc 0.5u
vinn inn 0 0.15
vout out 0 1.0
xdut vdd 0 inp inn out ib irp irs en err_amp

* IDLE: a second copy on its own supply, the loop closed through FB = OUT / 7 (the gate near
* 1.05 V, as at 10 mA) and loaded by the regulating gate's 3.5 pF
vdd2 vdd2 0 {vdd}
ib2 vbias ib2 dc 2u
irp2 irp2 0 dc 0.5u
irs2 irs2 0 dc 0.5u
efb fb2 0 out2 0 {1/7}
cout2 out2 0 3.5p
xidle vdd2 0 inp fb2 out2 ib2 irp2 irs2 en err_amp

.control
optran 0 0 0 2u 40u 0
* SOURCING at 1.35 V, the gate's level at slow, -40 C, 10 mA: vout takes what the amplifier gives
alter vinn dc = 0.10
alter vout dc = 1.35
op
let isrc = i(vout)*1e6
echo "source_ua = $&isrc"
* the idle copy's output pair: five NMOS units (the PMOS side carries the same)
let idle = 5*@m.xidle.xno1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
echo "idle_pair_ua = $&idle"
let vo = v(out2)
echo "idle_out_v = $&vo"
* SINKING at 0.5 V
alter vinn dc = 0.20
alter vout dc = 0.5
op
let isnk = -i(vout)*1e6
echo "sink_ua = $&isnk"
.endc
.end
