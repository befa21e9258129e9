.subckt uvlo VDD VSS IS VA UVG

* Under-voltage lockout: UVG is high once VDD is above the level where the comparator's pair has
* headroom and VP has settled, so OK, and with it the comparator's first decision, waits for it
* whatever the supply's ramp. Two comparisons, both needed:
* - LEVEL: VDD - 12 IS units through Rs against VA, that is VDD against VA + 1.35 VP (Rs of 18 core
*   units against Rp of 20, 12 units of Ip/8), so it rises about 0.6 mV/K from 1.41 V at -40 C to
*   1.54 V at 150 C, as the comparator's own need does, and rests on the core's ratios (a few mV
*   of mismatch). It reads early while the core is only partly started (near 1.0 V hot, 1.15 V at
*   27 C, VP and Ip low), so
* - GUARD: a bandgap comparison of its own, VBE1 + (R1/R3) dVBE with no reference to settle, at
*   about 1.32 V at every temperature: well over the core's part-started range and under the
*   level's release (by 22 mV at least in 30 samples at -40 C, 157 mV at 150 C), so it covers that
*   range and leaves the threshold to the level.
* UVG falls 19-32 mV lower than it rises (RH).

* GUARD
* Both branches hang from VDD through 32 units of 19 kohm: VDD - E1 = I1 R1, VDD - T2 = I2 R1.
* At the threshold I1 = I2 = dVBE / R3 (1:24 pnp, R3 of 4 units), so VDD = VBE1 + 8 dVBE, flat
* over temperature; below it I2 > I1 and A2 < A1. The comparison gains only about 0.1 in current
* ratio a volt, so unit mismatch moves it 27-30 mV (sigma): enough for a guard, not for the level.
xq1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xra1 VDD RA1 sky130_fd_pr__res_generic_po w=0.5 l=200
xra2 RA1 RA2 sky130_fd_pr__res_generic_po w=0.5 l=200
xra3 RA2 RA3 sky130_fd_pr__res_generic_po w=0.5 l=200
xra4 RA3 RA4 sky130_fd_pr__res_generic_po w=0.5 l=200
xra5 RA4 RA5 sky130_fd_pr__res_generic_po w=0.5 l=200
xra6 RA5 RA6 sky130_fd_pr__res_generic_po w=0.5 l=200
xra7 RA6 RA7 sky130_fd_pr__res_generic_po w=0.5 l=200
xra8 RA7 RA8 sky130_fd_pr__res_generic_po w=0.5 l=200
xra9 RA8 RA9 sky130_fd_pr__res_generic_po w=0.5 l=200
xra10 RA9 RA10 sky130_fd_pr__res_generic_po w=0.5 l=200
xra11 RA10 RA11 sky130_fd_pr__res_generic_po w=0.5 l=200
xra12 RA11 RA12 sky130_fd_pr__res_generic_po w=0.5 l=200
xra13 RA12 RA13 sky130_fd_pr__res_generic_po w=0.5 l=200
xra14 RA13 RA14 sky130_fd_pr__res_generic_po w=0.5 l=200
xra15 RA14 RA15 sky130_fd_pr__res_generic_po w=0.5 l=200
xra16 RA15 RA16 sky130_fd_pr__res_generic_po w=0.5 l=200
xra17 RA16 RA17 sky130_fd_pr__res_generic_po w=0.5 l=200
xra18 RA17 RA18 sky130_fd_pr__res_generic_po w=0.5 l=200
xra19 RA18 RA19 sky130_fd_pr__res_generic_po w=0.5 l=200
xra20 RA19 RA20 sky130_fd_pr__res_generic_po w=0.5 l=200
xra21 RA20 RA21 sky130_fd_pr__res_generic_po w=0.5 l=200
xra22 RA21 RA22 sky130_fd_pr__res_generic_po w=0.5 l=200
xra23 RA22 RA23 sky130_fd_pr__res_generic_po w=0.5 l=200
xra24 RA23 RA24 sky130_fd_pr__res_generic_po w=0.5 l=200
xra25 RA24 RA25 sky130_fd_pr__res_generic_po w=0.5 l=200
xra26 RA25 A1 sky130_fd_pr__res_generic_po w=0.5 l=200
xrc1 A1 RC1 sky130_fd_pr__res_generic_po w=0.5 l=200
xrc2 RC1 RC2 sky130_fd_pr__res_generic_po w=0.5 l=200
xrc3 RC2 RC3 sky130_fd_pr__res_generic_po w=0.5 l=200
xrc4 RC3 RC4 sky130_fd_pr__res_generic_po w=0.5 l=200
xrc5 RC4 RC5 sky130_fd_pr__res_generic_po w=0.5 l=200
xrc6 RC5 E1 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb1 VDD RB1 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb2 RB1 RB2 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb3 RB2 RB3 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb4 RB3 RB4 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb5 RB4 RB5 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb6 RB5 RB6 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb7 RB6 RB7 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb8 RB7 RB8 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb9 RB8 RB9 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb10 RB9 RB10 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb11 RB10 RB11 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb12 RB11 RB12 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb13 RB12 RB13 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb14 RB13 RB14 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb15 RB14 RB15 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb16 RB15 RB16 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb17 RB16 RB17 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb18 RB17 RB18 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb19 RB18 RB19 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb20 RB19 RB20 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb21 RB20 RB21 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb22 RB21 RB22 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb23 RB22 RB23 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb24 RB23 RB24 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb25 RB24 RB25 sky130_fd_pr__res_generic_po w=0.5 l=200
xrb26 RB25 A2 sky130_fd_pr__res_generic_po w=0.5 l=200
xrd1 A2 RD1 sky130_fd_pr__res_generic_po w=0.5 l=200
xrd2 RD1 RD2 sky130_fd_pr__res_generic_po w=0.5 l=200
xrd3 RD2 RD3 sky130_fd_pr__res_generic_po w=0.5 l=200
xrd4 RD3 RD4 sky130_fd_pr__res_generic_po w=0.5 l=200
xrd5 RD4 RD5 sky130_fd_pr__res_generic_po w=0.5 l=200
xrd6 RD5 T2 sky130_fd_pr__res_generic_po w=0.5 l=200
xr31 T2 R31 sky130_fd_pr__res_generic_po w=0.5 l=200
xr32 R31 R32 sky130_fd_pr__res_generic_po w=0.5 l=200
xr33 R32 R33 sky130_fd_pr__res_generic_po w=0.5 l=200
xr34 R33 E2 sky130_fd_pr__res_generic_po w=0.5 l=200
* Taps 6 units above the pnp: the pair's common mode is VBE + 0.15 V, so the tail keeps headroom hot.
* Starved of supply, both drains fall to the tail and OG reads low: not good.
xgt GTL IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ tail: one IS unit
xg1 GD A2 GTL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg2 OG A1 GTL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg3 GD GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt: a regular L 4 PMOS needs 1.1 V of VSG at -40 C
xg4 OG GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgin GB OG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ GB low: guard passed
xgip GB OG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEVEL
* Rs: 18 core units (w 1.7, l 237, as Rp) from VDD to N, and RH (0.6 of a unit) over them while UVG
* is low; 12 IS units sink from N. N = VDD - 12 (Ip/8) Rs = VDD - 1.35 VP.
xrh VDD H sky130_fd_pr__res_generic_po w=1.7 l=142
xrs1 H RS1 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs2 RS1 RS2 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs3 RS2 RS3 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs4 RS3 RS4 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs5 RS4 RS5 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs6 RS5 RS6 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs7 RS6 RS7 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs8 RS7 RS8 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs9 RS8 RS9 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs10 RS9 RS10 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs11 RS10 RS11 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs12 RS11 RS12 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs13 RS12 RS13 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs14 RS13 RS14 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs15 RS14 RS15 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs16 RS15 RS16 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs17 RS16 RS17 sky130_fd_pr__res_generic_po w=1.7 l=237
xrs18 RS17 N sky130_fd_pr__res_generic_po w=1.7 l=237
xnsb1 NS1 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst1 N IS NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb2 NS2 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst2 N IS NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb3 NS3 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst3 N IS NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb4 NS4 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst4 N IS NS4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb5 NS5 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst5 N IS NS5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb6 NS6 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst6 N IS NS6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb7 NS7 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst7 N IS NS7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb8 NS8 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst8 N IS NS8 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb9 NS9 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst9 N IS NS9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb10 NS10 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst10 N IS NS10 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb11 NS11 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst11 N IS NS11 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb12 NS12 IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnst12 N IS NS12 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The pair sees N against VA directly, so its offset reaches VDD one to one: W 10 L 2 (0.8 mV),
* which puts 0.2 pF on VA, the core's pnp emitter.
xlt LTL IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ tail: one IS unit
xl1 LD N LTL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2 OL VA LTL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl3 LD LD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 OL LD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlin LB OL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ LB low: level passed
xlip LB OL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT AND HYSTERESIS
* UVG = NOR(GB, LB): both passed. With the core off (no IS) both comparators are undefined, but
* DET then holds OK low.
xop1 UM GB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop2 UVG LB UM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon1 UVG GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 UVG LB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonb UVGB UVG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopb UVGB UVG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph H UVGB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ shorts RH while UVG is high: 0.3 kohm against its 4.2 kohm

.ends uvlo
