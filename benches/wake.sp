prescaler wake-up, pd high for 60 ns and then low
.param fin=2e9 vid=0.2 mc=0
.csparam fin={fin}
.csparam supply={vdd}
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

* pd falls at 60 ns, driven through a kit inverter from 200 ps edges
vpdin pdin 0 pwl(0 0 60n 0 60.2n {vdd})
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
let tstop = 110e-9 + 36 * 4 / fin
save v(out) v(pd) i(vdd) v(xdut.nb_in) v(xdut.nb_tw) v(xdut.nb_ms)
tran 1p $&tstop 0 5p

* bias settling, last entry into 2 % of the final value after pd falls
let half = 0.5 * supply
meas tran enable when v(pd)=$&half fall=1
meas tran nb_in_final avg v(xdut.nb_in) from=100n to=110n
meas tran nb_tw_final avg v(xdut.nb_tw) from=100n to=110n
meas tran nb_ms_final avg v(xdut.nb_ms) from=100n to=110n
let nb_in_level = 0.98 * nb_in_final
let nb_tw_level = 0.98 * nb_tw_final
let nb_ms_level = 0.98 * nb_ms_final
meas tran nb_in_settled when v(xdut.nb_in)=$&nb_in_level rise=last
meas tran nb_tw_settled when v(xdut.nb_tw)=$&nb_tw_level rise=last
meas tran nb_ms_settled when v(xdut.nb_ms)=$&nb_ms_level rise=last
let settled = nb_in_settled
if nb_tw_settled > settled
  let settled = nb_tw_settled
end
if nb_ms_settled > settled
  let settled = nb_ms_settled
end
let t_bias_ns = 1e9 * (settled - enable)
echo "t_bias_ns = $&t_bias_ns"

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(pd) i(vdd)
.endc
.end
