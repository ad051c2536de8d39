prescaler park, pd rises at a chosen point of the output period
.param fin=2e9 vid=0.2 phase=0 mc=0
* pd rises 60 ns in, plus the chosen fraction of an output period
.param fraction={phase}
.param park={60n + fraction * 4 / fin}
.csparam park={park}
.include $ROOT/cells/prescaler.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
* the bias source and the pd driver sit on their own supply, so i(vdd) is the macro alone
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

* pd through a kit inverter from 200 ps edges
* pd is held high for the first 5 ns, because the operating point can leave the release flip-flop
* and the logic in any state, and rises again at park
vpdin pdin 0 pwl(0 0 5n 0 5.2n {vdd} {park - 0.2n} {vdd} {park} 0)
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* modulus control held at mc through a kit inverter
vmcin mcin 0 {vdd*(1-mc)}
xmcdriver mcin 0 0 bench bench mc sky130_fd_sc_hd__inv_2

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
let tstop = park + 10e-9
save v(out) v(pd)
tran 1p $&tstop 0 5p
set wr_singlescale
set wr_vecnames
wrdata park.txt v(out) v(pd)
.endc
.end
