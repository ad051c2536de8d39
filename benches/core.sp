prescaler core, travelling-wave divider between its input buffer and the master-slave divider
.param fin=2e9 vid=0.2
.csparam fin={fin}
.include $ROOT/cells/prescaler.spice
.include $ROOT/cells/presc_bias.spice
.include $ROOT/cells/presc_inbuf.spice
.include $ROOT/cells/presc_msdiv.spice
.include $ROOT/cells/presc_cml2cmos.spice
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
inoisesourcep sourcep inp dc 0 trrandom(2 5p 0 5.76u 0)
inoisesourcen sourcen inn dc 0 trrandom(2 5p 0 5.76u 0)

* power-down held low through a kit inverter
vpdin pdin 0 {vdd}
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* the whole chain, so the core sees its buffer, the master-slave load and the wire estimates
xdut vdd 0 inp inn ibias pd out prescaler
cload out 0 20f

* seeded noise, sized as in the division bench
inoiseinput xdut.xinbuf.firstp xdut.xinbuf.firstn dc 0 trrandom(2 5p 0 2.81u 0)
inoise13 xdut.i1 xdut.i3 dc 0 trrandom(2 5p 0 2.23u 0)
inoise24 xdut.i2 xdut.i4 dc 0 trrandom(2 5p 0 2.23u 0)

.control
set num_threads=1
option numdgt=7
* the core starts from the operating point with pd low, so 20 ns of settling precede the 48 judged periods
let tstop = 20e-9 + 50 * 2 / fin
save v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4)
tran 1p $&tstop 0 5p
let phase = v(xdut.i1) + v(xdut.i2) - v(xdut.i3) - v(xdut.i4)
set wr_singlescale
set wr_vecnames
wrdata core.txt phase
.endc
.end
