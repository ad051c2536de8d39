presc_dmlogic pointer steps on the kit's cells, clk from a kit inverter
.param period=2n
.csparam period={period}
.include $ROOT/build/logic/presc_dmlogic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* clk, rising at the dut 150 ps edges into inv_2, first rising edge near 3 ns
vclockin clockin 0 pulse({vdd} 0 {3n - 0.075n} 150p 150p {period / 2 - 150p} {period})
xclock clockin 0 0 bench bench clk sky130_fd_sc_hd__inv_2

* ready low for the first 2 ns
vreadyin readyin 0 pwl(0 {vdd} 1.9n {vdd} 2.1n 0)
xready readyin 0 0 bench bench ready sky130_fd_sc_hd__inv_1

* mc changes at falling edges of clk, high at the rising edges 3 to 7 and 11
* so the pointer rests, turns once and a step more, rests, and moves once alone
vmcin mcin 0 pwl(0 {vdd} {6n - 0.1n} {vdd} {6n + 0.1n} 0 {16n - 0.1n} 0 {16n + 0.1n} {vdd}
+ {22n - 0.1n} {vdd} {22n + 0.1n} 0 {24n - 0.1n} 0 {24n + 0.1n} {vdd})
xmc mcin 0 0 bench bench mc sky130_fd_sc_hd__inv_1

xdut vdd 0 clk mc ready request0 request1 request2 request3 presc_dmlogic

* each request line drives one small gate of the selector and its wire
xload0 request0 0 0 bench bench load0 sky130_fd_sc_hd__inv_1
xload1 request1 0 0 bench bench load1 sky130_fd_sc_hd__inv_1
xload2 request2 0 0 bench bench load2 sky130_fd_sc_hd__inv_1
xload3 request3 0 0 bench bench load3 sky130_fd_sc_hd__inv_1
cwire_request0 request0 0 5f
cwire_request1 request1 0 5f
cwire_request2 request2 0 5f
cwire_request3 request3 0 5f

.control
set num_threads=1
option numdgt=7
save v(clk) v(mc) v(ready) v(request0) v(request1) v(request2) v(request3)
tran 1p 30n 0 5p
set wr_singlescale
set wr_vecnames
wrdata logic_step.txt v(clk) v(mc) v(ready) v(request0) v(request1) v(request2) v(request3)
.endc
.end
