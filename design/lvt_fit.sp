* nfet_01v8_lvt square-law fit and core device capacitances
* run as ngspice -b lvt_fit.sp from a scratch folder, with the .lib section, .temp and vdd set to the corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

* both sources sit at the core's tail node
vs s 0 0.7
vsup sup 0 'vdd'

* sweep device, drain 0.6 V above the source
vd d s 0.6
vg g s 0.5
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one core device (t1 to t4) at its balance current of 0.5 mA
ic sup c dc 0.5m
xc c c s 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22

.control
set num_threads=1
dc vg 0.2 1.0 0.005
wrdata lvt_fit_id.txt -i(vd)
op
print v(c)-v(s)
print @m.xc.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xc.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xc.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xc.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xc.msky130_fd_pr__nfet_01v8_lvt[capbd]
.endc
.end
