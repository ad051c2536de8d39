prescaler core with its master-slave divider and converter, clocked by the buffer's limiter
.param fin=1.5e9 clock=0.1 settle=10n periods=18
.csparam fin={fin}
.csparam settle={settle}
.csparam periods={periods}
.include $ROOT/cells/prescaler.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 100u

* clock source, the buffer's first stage with its input pins grounded, in series with the limiter's gates
* The first stage gives the limiter its bias and its 850 ohm source with the drains' capacitance, and
* the limiter gives the core its clock common mode, its 378 ohm source and the pair's drain and Miller
* capacitance (60 to 80 fF a side, ac of the limiter at tt). clock is the swing at the limiter's gates
* in Vppd.
xinput vdd 0 0 0 nb_in firstp firstn firstcommon firstcommon presc_inbuf_stage
vclockp gatep firstp dc 0 sin(0 {clock/4} {fin})
vclockn gaten firstn dc 0 sin(0 {-clock/4} {fin})
cwire_gatep gatep 0 4f
cwire_gaten gaten 0 4f
xlimiter vdd 0 gatep gaten nb_in ckp ckn presc_inbuf_limiter

* power-down through a kit inverter, high for the first 5 ns as in the division bench
vpdin pdin 0 pwl(0 0 5n 0 5.2n {vdd})
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* The selection is held on phase 0 by a kit tie cell in place of the modulus logic, as the logic
* holds it with mc low, which halves the run's time. request0 is active low.
xtie 0 0 bench bench high low sky130_fd_sc_hd__conb_1

* the chain with its buffer split at the limiter's gates
xbias vdd 0 ibias pd nb_in nb_tw nb_ms nb_ps pdb ready presc_bias
xtwdiv vdd 0 ckp ckn nb_tw i1 i2 i3 i4 presc_twdiv
xmsdiv vdd 0 i1 i2 i3 i4 nb_ms mp mn op on presc_msdiv
xphsel vdd 0 mp mn op on low low low low nb_ps pd selp seln presc_phsel
xcml2cmos vdd 0 selp seln pd pdb ready out clk presc_cml2cmos
cload out 0 20f

* the top's wire estimates
xwires 0 nb_in nb_tw nb_ms nb_ps pdb pd ready ckp ckn i1 i2 i3 i4 mp mn op on selp seln low low low low
+ clk low out presc_wires

* seeded noise, sized as in the division bench
inoise13 i1 i3 dc 0 trrandom(2 40p 0 0.79u 0)
inoise24 i2 i4 dc 0 trrandom(2 40p 0 0.79u 0)
inoisemaster mp mn dc 0 trrandom(2 40p 0 0.52u 0)
inoiseslave op on dc 0 trrandom(2 40p 0 0.52u 0)

.control
set num_threads=1
option numdgt=7
let tstop = settle + periods * 4 / fin
save v(out) v(ckp) v(ckn)
tran 1p $&tstop 0 5p
set wr_singlescale
set wr_vecnames
wrdata clocked_core.txt v(out) v(ckp) v(ckn)
.endc
.end
