* The trim logic's output stage: a kit inverter on VDD for each input of the analog top, driven
* with the complement of the logic's output.
xitd4 td4_n 0 0 VDD VDD TD4 sky130_fd_sc_hd__inv_1
xitd3 td3_n 0 0 VDD VDD TD3 sky130_fd_sc_hd__inv_1
xitd2 td2_n 0 0 VDD VDD TD2 sky130_fd_sc_hd__inv_1
xitd1 td1_n 0 0 VDD VDD TD1 sky130_fd_sc_hd__inv_1
xitd0 td0_n 0 0 VDD VDD TD0 sky130_fd_sc_hd__inv_1
xitm tm_n 0 0 VDD VDD TM sky130_fd_sc_hd__inv_1
xitclr tclr_n 0 0 VDD VDD TCLR sky130_fd_sc_hd__inv_1
xitl tl_n 0 0 VDD VDD TL sky130_fd_sc_hd__inv_1
