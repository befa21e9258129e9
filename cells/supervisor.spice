.subckt supervisor VDD VSS IS PX DET RANGE OTP TMH TL ISUB GATE OK RST RUNB LDA SEL10 SEL2 RNG RNGB EN UVG

* CORE RUNNING
* Until IS flows, a weak pull-up holds NRUN high and NRUN holds DET low. Without it DET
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
* 2.8-4.0 us after the load. The register takes its code at TL's falling edge, so the hold-off is
* on when the DAC's bits move. At power-up LDC starts discharged, so LDA holds nothing off.
xltn TLB TL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ TLB
xltp TLB TL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcp LDC TLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ precharge; L 0.5 leaks 0.2 nA at ff, 150 C, 1.98 V (L 0.15: 1.3 uA, over the discharge)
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
xpi1 OKB DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ OKB: IREF absent, core off or VDD under the lockout
xpi1u OKB UVG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni1 OKB DET NOK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1u NOK UVG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

.ends supervisor
