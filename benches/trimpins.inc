* The trim inputs, driven as the trim logic's output stage drives them: a kit inverter each, on VDD.
* Code 10000 (mid-scale, the untrimmed part) and trim mode off unless the deck alters the params.
.param td4=1 td3=0 td2=0 td1=0 td0=0 tm=0 tclr=0
vtd4 td4_n 0 {vdd * (1 - td4)}
vtd3 td3_n 0 {vdd * (1 - td3)}
vtd2 td2_n 0 {vdd * (1 - td2)}
vtd1 td1_n 0 {vdd * (1 - td1)}
vtd0 td0_n 0 {vdd * (1 - td0)}
vtm tm_n 0 dc {vdd * (1 - tm)} pwl(0 {vdd * (1 - tm)} 1 {vdd * (1 - tm)})    $ a PWL that benches may alter
vtclr tclr_n 0 dc {vdd * (1 - tclr)} pwl(0 {vdd * (1 - tclr)} 1 {vdd * (1 - tclr)})    $ a PWL that benches may alter
xitd4 td4_n 0 0 VDD VDD TD4 sky130_fd_sc_hd__inv_1
xitd3 td3_n 0 0 VDD VDD TD3 sky130_fd_sc_hd__inv_1
xitd2 td2_n 0 0 VDD VDD TD2 sky130_fd_sc_hd__inv_1
xitd1 td1_n 0 0 VDD VDD TD1 sky130_fd_sc_hd__inv_1
xitd0 td0_n 0 0 VDD VDD TD0 sky130_fd_sc_hd__inv_1
xitm tm_n 0 0 VDD VDD TM sky130_fd_sc_hd__inv_1
xitclr tclr_n 0 0 VDD VDD TCLR sky130_fd_sc_hd__inv_1
