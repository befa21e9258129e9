* The trim logic acting in a transient: nentsd_trim in Icarus through d_cosim, between the tester's
* pins and the output stage. Its outputs are 0 at the operating point and in DC sweeps, so a deck
* with the logic starts from a VDD ramp (RUN, the logic's reset, low until the core runs).
* The deck gives the tester's pins (TRIM4-TRIM0, TLOAD, TMODE, TCLK) and the model trimlogic, a
* d_cosim of the compiled RTL, and reads TCODE4-TCODE0 and TDONE.
* Where no logic acts (operating points, DC sweeps) the series sources put a code that the register
* holds (params td4-td0), and trim mode and clear (tm, tclr), on the output stage; they must stay 0
* in a transient with the logic.
.param td4=0 td3=0 td2=0 td1=0 td0=0 tm=0 tclr=0
.model logicin adc_bridge(in_low=0.9 in_high=0.9)
.model stagein dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2} t_rise=1n t_fall=1n)    $ the complement, which the kit inverter restores
* The deck's param code_delay delays the bits that fall on TD4-TD0: 1n, or long for a bench that
* makes a load's code pass through 11111, the lowest threshold (the bridges' edge times are not
* honoured, so a delay stands in for a slow edge).
.model codedelay d_buffer(rise_delay=1n fall_delay={code_delay})
.model logicout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)
* Icarus resets its flops only on an edge, and RUN is low from time zero: a 10 ns pulse at the start
* gives the reset its falling edge.
vkick kick 0 pwl(0 {vdd} 10n {vdd} 11n 0)
aread [RUN kick OK OTP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TLOAD TMODE TCLK]
+ [d_run d_kick d_ok d_otp d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_tload d_tmode d_tclk] logicin
arst [d_run d_kick] d_rstn logicor
.model logicor d_or
alogic [d_rstn d_ok d_otp d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_tload d_tmode d_tclk]
+ [d_td4 d_td3 d_td2 d_td1 d_td0 d_tm d_tclr d_tl d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_tdone] trimlogic
adelay4 d_td4 d_tdd4 codedelay
adelay3 d_td3 d_tdd3 codedelay
adelay2 d_td2 d_tdd2 codedelay
adelay1 d_td1 d_tdd1 codedelay
adelay0 d_td0 d_tdd0 codedelay
astage [d_tdd4 d_tdd3 d_tdd2 d_tdd1 d_tdd0 d_tm d_tclr d_tl] [td4_l td3_l td2_l td1_l td0_l tm_l tclr_l tl_n] stagein
vtd4 td4_n td4_l {-vdd * td4}
vtd3 td3_n td3_l {-vdd * td3}
vtd2 td2_n td2_l {-vdd * td2}
vtd1 td1_n td1_l {-vdd * td1}
vtd0 td0_n td0_l {-vdd * td0}
vtm tm_n tm_l {-vdd * tm}
vtclr tclr_n tclr_l {-vdd * tclr}
aout [d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_tdone] [TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 TDONE] logicout
.include benches/trimstage.inc
