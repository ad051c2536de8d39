.subckt presc_bias vdd vss ibias pd nb_in nb_tw nb_ms nb_ps pdb ready

* pd buffer
* minimum inverters, each drives only a few gates
* the first inverter's pmos is off in power-down, so it is hvt
xbufn1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 pdi pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and sink
* 8 / 0.5 um sits at 0.86 V and 100 uA at ss_cold and leaves the sink 0.4 V of drain
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsink pg ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* pmos mirror, 1:1 to each line
* 24 / 0.5 um needs 1.2 V of gate at ss_cold and stays saturated above a 0.97 V line
xpdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xpin nb_in pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xptw nb_tw pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xpms nb_ms pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xpps nb_ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74

* power-down clamps
* 2 um shunt takes the 100 uA bench current at 40 mV (tt)
* 1 um pulls suffice because nothing feeds the lines once pg is at vdd
xshunt ibias pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgoff pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffin nb_in pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofftw nb_tw pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffms nb_ms pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffps nb_ps pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready
* The timer charges from a copy of the reference current and is held empty while pd is high or
* nb_ms is under the starve detector's threshold, so ready rises a fixed charge after the bias
* current starts, after a supply ramp with pd low as well as after pd falls.
* 0.42 / 4 um pull-up puts the detector's threshold near the nmos threshold, well under nb_ms
xstarvep starved nb_ms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstarven starved nb_ms vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.2 / 0.5 um copies about 5.7 uA into 4.5 x 4.5 um, so ready rises 10.7 (ff_cold) to 14.7 ns
* (ss_cold) after pd falls, at least 4.4 ns after the bias lines settle (wake, 2.0 GHz)
xtimerp timer pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xtimerpd timer pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimerstarve timer starved vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold inverter, whose output also snaps the timer to vdd
xsensen timerb timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensep timerb timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnap timer timerb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadyn ready timerb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyp ready timerb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cwire_pdi pdi vss 5f
cwire_ibias ibias vss 10f
cwire_pg pg vss 20f
cwire_in nb_in vss 30f
cwire_tw nb_tw vss 30f
cwire_ms nb_ms vss 30f
cwire_ps nb_ps vss 30f
cwire_starved starved vss 2f
cwire_timer timer vss 3f
cwire_timerb timerb vss 2f

.ends presc_bias
