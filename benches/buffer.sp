prescaler input buffer, loaded by the core and the rest of the chain
.param fin=1.5e9 vid=0.02 stop=20n mc=0
.csparam stop={stop}
.include $ROOT/cells/prescaler.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 100u

* input, two antiphase sines each through 50 ohm, vid/4 each so the pins see vid peak-to-peak
vsourcep sourcep 0 dc 0 sin(0 {vid/4} {fin})
vsourcen sourcen 0 dc 0 sin(0 {-vid/4} {fin})
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* power-down held low through a kit inverter
vpdin pdin 0 {vdd}
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* modulus control held at mc through a kit inverter
vmcin mcin 0 {vdd*(1-mc)}
xmcdriver mcin 0 0 bench bench mc sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn ibias pd mc out prescaler
cload out 0 20f

* The input starts the core even at 10 mVppd (i1 and i3 in antiphase at tt, 1.0 GHz), and the gain
* is read at fin, so the run carries no seeded noise.

.control
set num_threads=1
option numdgt=7
save v(inp) v(inn) v(xdut.ckp) v(xdut.ckn)
tran 1p $&stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata buffer.txt v(inp) v(inn) v(xdut.ckp) v(xdut.ckn)
.endc
.end
