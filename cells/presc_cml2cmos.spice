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

.subckt presc_cml2cmos_clock vdd vss outa outb ready clk enable

* logic clock
* One inverter from outb gives clk the rising edge of outa, where out falls, with a sharp edge for
* the registers. It sits on vdd, not on the header, so clk rests high in power-down and no register
* clock floats. outa carries an equal inverter and load to keep the two stages alike.
* 3 / 6 um into about 26 fF (nine register clocks, the logic's own clock wire and the top's)
xclockn clk outb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclockp clk outb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xbalancen balance outa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbalancep balance outa vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
* stands in for the register clocks and the wire on clk
cwire_balance balance vss 26f

* output release
* ready is taken on a rising edge of clk, where out falls, so enable reaches the gate while out is
* low and the first high pulse is a whole one (101.8 % of the second at ss_cold and 2.5 GHz)
xrelease clk ready ready vss vss vdd vdd enable sky130_fd_sc_hd__dfrtp_1

.ends presc_cml2cmos_clock

.subckt presc_cml2cmos vdd vss inp inn pd pdb ready out clk

xheader vdd vss pd vsup presc_cml2cmos_header

* each output is tied to its feedback port here, which benches/stability.sp opens
xa vdd vss vsup pd hold inp ina outa outa inb outb out presc_cml2cmos_stage
xb vdd vss vsup pd hold inn inb outb outb ina outa dummy presc_cml2cmos_stage

xclock vdd vss outa outb ready clk enable presc_cml2cmos_clock

* output gate, hold = not (enable and not pd)
* pd closes the gate through its own inverter rather than through pdb, ready and the release
* flip-flop, which lag pd by 0.15 to 0.25 ns and 0.7 to 1.2 ns, so out gives no last pulse as the
* macro parks. hold then rises 0.12 ns (tt) to 0.21 ns (ss_cold) after pd crosses vdd/2.
* 2 / 4 um, with an hvt pmos because it is off in power-down
xparkn park pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkp park pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6 um lifts the 22 um of gate on hold, and the 2 / 2 um series pair pulls down like the single
* 1 um device it replaces
xholdn hold enable stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdnpark stack park vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdp hold enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdppark hold park vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16

cwire_dummy dummy vss 10f
cwire_enable enable vss 2f
cwire_hold hold vss 5f
cwire_park park vss 2f

.ends presc_cml2cmos
