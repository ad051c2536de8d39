phase selector in the chain with pd held high
.param fin=2e9 vid=0.2
.csparam fin={fin}
.include $ROOT/design/phsel_chain.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vsel vsel 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 100u

* input, two antiphase sines each through 50 ohm
vsourcep sourcep 0 dc 0 sin(0 {vid/4} {fin})
vsourcen sourcen 0 dc 0 sin(0 {-vid/4} {fin})
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* power-down held high through a kit inverter
vpdin pdin 0 0
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* request lines as the reset pointer leaves them, all low
xtie 0 0 vdd vdd tiehigh tielow sky130_fd_sc_hd__conb_1
xdrive0 tiehigh 0 0 vdd vdd request0 sky130_fd_sc_hd__inv_1
xdrive1 tiehigh 0 0 vdd vdd request1 sky130_fd_sc_hd__inv_1
xdrive2 tiehigh 0 0 vdd vdd request2 sky130_fd_sc_hd__inv_1
xdrive3 tiehigh 0 0 vdd vdd request3 sky130_fd_sc_hd__inv_1

xdut vdd 0 vsel inp inn ibias pd 0 request0 request1 request2 request3 ready clk out phsel_chain
cload out 0 20f

.control
set num_threads=1
option numdgt=7
save i(vsel) i(vdd)
tran 10p 30n 0 5p
meas tran selector_current avg i(vsel) from=10n to=30n
meas tran macro_current avg i(vdd) from=10n to=30n
let ipd_phsel_na = -1e9 * selector_current
let ipd_ua = -1e6 * (selector_current + macro_current)
echo "ipd_phsel_na = $&ipd_phsel_na"
echo "ipd_ua = $&ipd_ua"
.endc
.end
