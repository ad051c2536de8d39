prescaler core, travelling-wave divider between its input buffer and the master-slave divider
.param fin=2e9 vid=0.2
.csparam fin={fin}
.include $ROOT/cells/prescaler.spice
.include $ROOT/cells/presc_bias.spice
.include $ROOT/cells/presc_inbuf.spice
.include $ROOT/cells/presc_msdiv.spice
.include $ROOT/cells/presc_phsel.spice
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
inoisesourcep sourcep inp dc 0 trrandom(2 40p 0 2.04u 0)
inoisesourcen sourcen inn dc 0 trrandom(2 40p 0 2.04u 0)

* power-down held low through a kit inverter
vpdin pdin 0 {vdd}
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* the chain up to the converter, so the core sees its buffer, the master-slave divider and its
* load, and the top's wire estimates
* The selection is held on phase 0 by a kit tie cell in place of the modulus logic, which only the
* converter's clock would load. request0 is active low.
xtie 0 0 bench bench high low sky130_fd_sc_hd__conb_1
xbias vdd 0 ibias pd nb_in nb_tw nb_ms nb_ps pdb ready presc_bias
xinbuf vdd 0 inp inn nb_in ckp ckn presc_inbuf
xtwdiv vdd 0 ckp ckn nb_tw i1 i2 i3 i4 presc_twdiv
xmsdiv vdd 0 i1 i2 i3 i4 nb_ms mp mn op on presc_msdiv
xphsel vdd 0 mp mn op on low low low low nb_ps pd selp seln presc_phsel
xcml2cmos vdd 0 selp seln pd pdb ready out clk presc_cml2cmos
xwires 0 nb_in nb_tw nb_ms nb_ps pdb pd ready ckp ckn i1 i2 i3 i4 mp mn op on selp seln low low low low
+ clk low out presc_wires
cload out 0 20f

* seeded noise, sized as in the division bench
inoiseinput xinbuf.firstp xinbuf.firstn dc 0 trrandom(2 40p 0 0.99u 0)
inoise13 i1 i3 dc 0 trrandom(2 40p 0 0.79u 0)
inoise24 i2 i4 dc 0 trrandom(2 40p 0 0.79u 0)

.control
set num_threads=1
option numdgt=7
* the core starts from the operating point with pd low, so 20 ns of settling precede the 48 judged periods
let tstop = 20e-9 + 50 * 2 / fin
save v(i1) v(i2) v(i3) v(i4)
tran 1p $&tstop 0 5p
let phase = v(i1) + v(i2) - v(i3) - v(i4)
set wr_singlescale
set wr_vecnames
wrdata core.txt phase
.endc
.end
