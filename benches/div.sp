prescaler division, whole chain with pd low
.param fin=2e9 vid=0.2 settle=40n periods=50 mc=0
.csparam fin={fin}
.csparam modulus={mc}
.csparam settle={settle}
.csparam periods={periods}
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
* 4kT/R of each 50 ohm, 0.102 mV / 50 ohm held for 40 ps (design/noise.py)
* The noise is the Norton current across each resistor, not a voltage in series with it, because
* every step of a trrandom voltage at the pins restarted ngspice on femtosecond steps (wake, tt).
inoisesourcep sourcep inp dc 0 trrandom(2 40p 0 2.04u 0)
inoisesourcen sourcen inn dc 0 trrandom(2 40p 0 2.04u 0)

* power-down through a kit inverter, high for the first 5 ns
* The operating point can leave the logic's registers in any state, so the run starts in reset.
vpdin pdin 0 pwl(0 0 5n 0 5.2n {vdd})
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* modulus control held at mc through a kit inverter
vmcin mcin 0 {vdd*(1-mc)}
xmcdriver mcin 0 0 bench bench mc sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn ibias pd mc out prescaler
cload out 0 20f

* seeded noise
* trrandom takes no seed of its own, so every source draws its own values from the run's generator,
* which the corner header seeds. A source across a pair moves the pair's difference twice over, so
* each carries a quarter of the two nodes' summed density (design/noise.py).
* the input pair at balance, 2 x (4kT/RL + 4kT gm) at tt, gives 0.99 uA across the first stage
inoiseinput xdut.xinbuf.firstp xdut.xinbuf.firstn dc 0 trrandom(2 40p 0 0.99u 0)
* across the core's drain pairs
* 2 x 4kT/Rc plus channel noise at a latched point is about 2e-22 A^2/Hz, so sigma = sqrt(S/4/(2 x 40 ps)) = 0.79 uA
inoise13 xdut.i1 xdut.i3 dc 0 trrandom(2 40p 0 0.79u 0)
inoise24 xdut.i2 xdut.i4 dc 0 trrandom(2 40p 0 0.79u 0)
* and across both latches, 2 x 4kT/R of 1.2 kohm plus the cross pair's channel noise gives 0.52 uA
inoisemaster xdut.mp xdut.mn dc 0 trrandom(2 40p 0 0.52u 0)
inoiseslave xdut.op xdut.on dc 0 trrandom(2 40p 0 0.52u 0)

.control
set num_threads=1
option numdgt=7
let tstop = settle + periods * (4 + modulus) / fin
* with mc high the request lines, their threshold and the four phases are kept for the request margin
if modulus > 0.5
  save v(out) i(vdd) v(inp) v(inn) v(xdut.ckp) v(xdut.ckn) v(xdut.xmsdiv.sum12) v(xdut.xmsdiv.sum34) v(xdut.request0) v(xdut.request1) v(xdut.request2) v(xdut.request3) v(xdut.xphsel.reference) v(xdut.op) v(xdut.on) v(xdut.mp) v(xdut.mn)
else
  save v(out) i(vdd) v(inp) v(inn) v(xdut.ckp) v(xdut.ckn) v(xdut.xmsdiv.sum12) v(xdut.xmsdiv.sum34)
end
tran 1p $&tstop 0 5p
let clock = v(xdut.ckp) - v(xdut.ckn)
meas tran clock_swing_vppd pp clock from=20n to=40n
echo "clock_swing_vppd = $&clock_swing_vppd"
set wr_singlescale
set wr_vecnames
if modulus > 0.5
  wrdata div.txt v(out) i(vdd) v(inp) v(inn) v(xdut.ckp) v(xdut.ckn) v(xdut.xmsdiv.sum12) v(xdut.xmsdiv.sum34) v(xdut.request0) v(xdut.request1) v(xdut.request2) v(xdut.request3) v(xdut.xphsel.reference) v(xdut.op) v(xdut.on) v(xdut.mp) v(xdut.mn)
else
  wrdata div.txt v(out) i(vdd) v(inp) v(inn) v(xdut.ckp) v(xdut.ckn) v(xdut.xmsdiv.sum12) v(xdut.xmsdiv.sum34)
end
.endc
.end
