.subckt presc_cml2cmos_stage vdd vss vsup pd hold cml in out feedback cross other drive

* coupling
* 200 fF against about 40 fF of gate passes 80 % of the cml swing
xcouple in cml sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* self-bias
* two 11.8 kohm resistors (13.7 kohm at ss_hot) in parallel with 0.27 pF give 1.9 ns at ss_hot
xrfeedback feedback in vss sky130_fd_pr__res_high_po_0p69 l=24
* the output also feeds the other input through an equal resistor, so each input rests at the mean
* of the two outputs between edges. With the feedback resistor alone the input drifts toward its
* own output and the inverter falls back to its threshold within the half period at fin = 1 GHz.
xrcross feedback cross vss sky130_fd_pr__res_high_po_0p69 l=24

* inverter
* 8 / 16 um draws about 0.15 mA at threshold at tt, with 20-80 % edges of 0.16 ns (0.31 ns at ss_cold)
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xp out in vsup vsup sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9

* weak latch
* a tenth of the inverter, so it squares and aligns the two edges and a 0.4 vppd input still flips it
xlatchn out other vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatchp out other vsup vsup sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* power-down clamp
xclamp out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gated output inverter, low while hold is high
* 3 / 8 um puts the duty at 48 to 52 % over the corners from fin = 1 to 2 GHz
* the hvt fingers stay at 2 um because pfet_01v8_hvt with 3 um fingers has no valid model at ff_hot
xgatep mid hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xdrivep drive out mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xdriven drive out vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgaten drive hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

cwire_in in vss 3f
cwire_out out vss 5f
cwire_mid mid vss 2f
* bottom plate and wire estimate
cwire_cml cml vss 10f

.ends presc_cml2cmos_stage

.subckt presc_cml2cmos_header vdd vss pd vsup

* 16 / 0.35 um drops 0.17 V at tt and 0.34 V at ff_hot, which holds down the fast-corner current.
* the inverter and gate sizes were set with this drop, so resize them if the header changes.
xheader vsup pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74

cwire_vsup vsup vss 10f

.ends presc_cml2cmos_header

.subckt presc_cml2cmos vdd vss inp inn pd pdb ready out

xheader vdd vss pd vsup presc_cml2cmos_header

* each output is tied to its feedback port here, which benches/stability.sp opens
xa vdd vss vsup pd hold inp ina outa outa inb outb out presc_cml2cmos_stage
xb vdd vss vsup pd hold inn inb outb outb ina outa dummy presc_cml2cmos_stage

* output release
* ready is taken on a rising edge of outa, while out is low, so out first rises at the next
* falling edge of outa and its first high pulse is a whole one (1.017 ns against 1.017 ns for the
* later ones, wake, tt, 2.0 GHz)
xrelease outa ready ready vss vss vdd vdd enable sky130_fd_sc_hd__dfrtp_1
* 1 / 2 um drives the gating devices of both stages, 22 um of gate
xholdn hold enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp hold enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cwire_dummy dummy vss 10f
cwire_enable enable vss 2f
cwire_hold hold vss 5f

.ends presc_cml2cmos
