.subckt pair vdd vss clk ready d request0 request1

* cells
xinv_1_1 d vss vss vdd vdd following sky130_fd_sc_hd__inv_1
xnand2_1_1 following tie_hi vss vss vdd vdd n8 sky130_fd_sc_hd__nand2_1
xdfrtp_1_1 clk following ready vss vss vdd vdd request0 sky130_fd_sc_hd__dfrtp_1
xdfrtp_1_2 clk n8 ready vss vss vdd vdd request1 sky130_fd_sc_hd__dfrtp_1

* constants
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* routing, 0.1 fF/um over 10 um and 5 um a load
cwire_clk clk vss 2.00f
cwire_d d vss 1.50f
cwire_following following vss 2.00f
cwire_n8 n8 vss 1.50f
cwire_ready ready vss 2.00f
cwire_request0 request0 vss 1.50f
cwire_request1 request1 vss 1.50f

.ends
