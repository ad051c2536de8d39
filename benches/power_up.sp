prescaler start-up, vdd ramps from 0 V in 50 ns with pd low
.param fin=2e9 vid=0.2
.csparam fin={fin}
.include $ROOT/cells/prescaler.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the bench supply ramps with vdd
vdd vdd 0 pwl(0 0 50n {vdd})
vbench bench 0 pwl(0 0 50n {vdd})
ibias bench ibias 100u

* input, two antiphase sines each through 50 ohm, vid/4 each so the pins see vid peak-to-peak
vsourcep sourcep 0 dc 0 sin(0 {vid/4} {fin})
vsourcen sourcen 0 dc 0 sin(0 {-vid/4} {fin})
rsourcep sourcep inp 50
rsourcen sourcen inn 50
* 4kT/R of each 50 ohm, sized as in the division bench
inoisesourcep sourcep inp dc 0 trrandom(2 40p 0 2.04u 0)
inoisesourcen sourcen inn dc 0 trrandom(2 40p 0 2.04u 0)

* pd held low, its driver input follows the ramp
xpddriver bench 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* mc held low, its driver input follows the ramp
xmcdriver bench 0 0 bench bench mc sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn ibias pd mc out prescaler
cload out 0 20f

* seeded noise across the input pair and the core's drain pairs, sized as in the division bench
inoiseinput xdut.xinbuf.firstp xdut.xinbuf.firstn dc 0 trrandom(2 40p 0 0.99u 0)
inoise13 xdut.i1 xdut.i3 dc 0 trrandom(2 40p 0 0.79u 0)
inoise24 xdut.i2 xdut.i4 dc 0 trrandom(2 40p 0 0.79u 0)
* and across both latches
inoisemaster xdut.mp xdut.mn dc 0 trrandom(2 40p 0 0.52u 0)
inoiseslave xdut.op xdut.on dc 0 trrandom(2 40p 0 0.52u 0)

.control
set num_threads=1
option numdgt=7
let tstop = 90e-9 + 50 * 4 / fin
save v(out) i(vdd)
tran 1p $&tstop 0 5p uic
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(out) i(vdd)
.endc
.end
