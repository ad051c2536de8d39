* local bias node: 100 uA diode and the tail mirrors, ss_cold
* run as ngspice -b bias_node.sp from a scratch folder, with the .lib section, .temp and vdd set to the corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20
.param vdd=1.62

vsup sup 0 'vdd'
vt tail 0 0.4
ib sup nb dc 100u

* local diode, w = 4 um l = 0.5 um nf = 2
xd nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* tail mirrors of 1.2 mA (nb_in) and 1.0 mA (nb_tw, nb_ms)
xm12 tail nb 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=6.96 ps=11.54
xm10 tail nb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38

.control
set num_threads=1
op
print v(nb) i(vt)
print @m.xd.msky130_fd_pr__nfet_01v8[gm] @m.xd.msky130_fd_pr__nfet_01v8[gds]
print @m.xd.msky130_fd_pr__nfet_01v8[cgg] @m.xd.msky130_fd_pr__nfet_01v8[cgso] @m.xd.msky130_fd_pr__nfet_01v8[cgdo] @m.xd.msky130_fd_pr__nfet_01v8[capbd]
print @m.xm12.msky130_fd_pr__nfet_01v8[cgg] @m.xm12.msky130_fd_pr__nfet_01v8[cgso] @m.xm12.msky130_fd_pr__nfet_01v8[cgdo] @m.xm12.msky130_fd_pr__nfet_01v8[id]
print @m.xm10.msky130_fd_pr__nfet_01v8[cgg] @m.xm10.msky130_fd_pr__nfet_01v8[cgso] @m.xm10.msky130_fd_pr__nfet_01v8[cgdo] @m.xm10.msky130_fd_pr__nfet_01v8[id]
.endc
.end
