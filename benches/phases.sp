prescaler core phases with out, whole chain with pd low, for the datasheet
.param fin=2e9 vid=0.2 mc=0
.csparam fin={fin}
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
* 4kT/R of each 50 ohm, sized as in the division bench
inoisesourcep sourcep inp dc 0 trrandom(2 40p 0 2.04u 0)
inoisesourcen sourcen inn dc 0 trrandom(2 40p 0 2.04u 0)

* power-down held low through a kit inverter
vpdin pdin 0 {vdd}
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* modulus control held at mc through a kit inverter
vmcin mcin 0 {vdd*(1-mc)}
xmcdriver mcin 0 0 bench bench mc sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn ibias pd mc out prescaler
cload out 0 20f

* seeded noise, sized as in the division bench
inoiseinput xdut.xinbuf.firstp xdut.xinbuf.firstn dc 0 trrandom(2 40p 0 0.99u 0)
inoise13 xdut.i1 xdut.i3 dc 0 trrandom(2 40p 0 0.79u 0)
inoise24 xdut.i2 xdut.i4 dc 0 trrandom(2 40p 0 0.79u 0)
inoisemaster xdut.mp xdut.mn dc 0 trrandom(2 40p 0 0.52u 0)
inoiseslave xdut.op xdut.on dc 0 trrandom(2 40p 0 0.52u 0)

.control
set num_threads=1
option numdgt=7
* three output periods after settling, so the record's two have a margin at the end
let tstop = 40e-9 + 3 * 4 / fin
save v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(out)
tran 1p $&tstop 0 5p
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(out)
.endc
.end
