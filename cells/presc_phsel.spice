.subckt presc_phsel vdd vss mp mn op on request0 request1 request2 request3 nb_ps pd selp seln

* local bias
xdiode nb_ps nb_ps vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
cwire_nb nb_ps vss 10f

* reference levels
* One 20 uA string gives the middle of the flip-flop outputs (middle) and the request threshold
* (reference), both under vdd by a poly drop, so they follow the loads over supply and corner.
xstringtail reference nb_ps vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 11.2 kohm, 0.225 V
xrmiddle vdd middle vss sky130_fd_pr__res_high_po_0p35 l=10.34
* 6.2 kohm, reference 0.35 V under vdd
xrreference middle reference vss sky130_fd_pr__res_high_po_0p35 l=5.31
* 50 fF to vdd each, against the kicks of the pairs that share these gates
xcmiddle vdd middle sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcreference vdd reference sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwire_middle middle vss 10f
cwire_reference reference vss 15f

* phase clocks, shifted down for the clocked pairs
xshiftop vdd vss op clockop nb_ps presc_phsel_shift
xshifton vdd vss on clockon nb_ps presc_phsel_shift
xshiftmp vdd vss mp clockmp nb_ps presc_phsel_shift
xshiftmn vdd vss mn clockmn nb_ps presc_phsel_shift

* phase flip-flops
* bit 0 is stored inverted upstream, so its data inputs are swapped
xflop0 vdd vss clockop clockon reference request0 nb_ps q0 qb0 presc_phsel_flop
xflop1 vdd vss clockmp clockmn request1 reference nb_ps q1 qb1 presc_phsel_flop
xflop2 vdd vss clockon clockop request2 reference nb_ps q2 qb2 presc_phsel_flop
xflop3 vdd vss clockmn clockmp request3 reference nb_ps q3 qb3 presc_phsel_flop

* enables, en(j) = q(j) and not q(j+1) and not (q(j+2) and not q(j+3))
* Branch 0 has a gate of its own, so every branch takes the same kick from its own flip-flop at
* its own edge, and every flip-flop output drives 12 um of gate.
xenable0 vdd vss qb0 q1 q2 qb3 middle nb_ps enable0 common presc_phsel_enable
xenable1 vdd vss qb1 q2 q3 qb0 middle nb_ps enable1 common presc_phsel_enable
xenable2 vdd vss qb2 q3 q0 qb1 middle nb_ps enable2 common presc_phsel_enable
xenable3 vdd vss qb3 q0 q1 qb2 middle nb_ps enable3 common presc_phsel_enable
xshift0 vdd vss enable0 select0 nb_ps presc_phsel_shiftenable
xshift1 vdd vss enable1 select1 nb_ps presc_phsel_shiftenable
xshift2 vdd vss enable2 select2 nb_ps presc_phsel_shiftenable
xshift3 vdd vss enable3 select3 nb_ps presc_phsel_shiftenable

* fallback for branch 0
* The gates return their current through common, which is high only for a pattern that names no
* single branch, and pass then gives branch 0 the tail. common's load is 1.3 times an enable load,
* so pass is no higher than the idle selects at ff_hot, where the enable gates' inputs leak (1.10 V
* against 1.09 to 1.12 V, division bench, mc high, 2.0 GHz).
* 4.67 kohm
xrcommon vdd common vss sky130_fd_pr__res_high_po_0p69 l=8.81
xshiftpass vdd vss common pass nb_ps presc_phsel_shiftpass
cwire_common common vss 5f

* selector
* one 400 uA tail for all four branches, 0.52 V a side into 1.3 kohm
* The converter's self-biased inputs load each side with about 130 fF, mostly Miller. With 250 uA
* into 1.53 kohm the converter took 514 to 541 ps from the crossing to out at ss_cold, against
* 447 to 461 ps now (phsel_div, ss_cold, 2.0 GHz).
xseltail seltail nb_ps vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* The steering devices work in saturation. seltail sits at 0.52 V at tt and 0.37 V at ss_cold,
* 0.28 V under the selected branch there, and the idle gates are 0.4 V above it against 0.8 V for
* the selected one (division bench, mc high, 2.0 GHz). 16 um keeps the enable loads small.
xselect0 branch0 select0 seltail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xselect1 branch1 select1 seltail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xselect2 branch2 select2 seltail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xselect3 branch3 select3 seltail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* 8 um gives a fallback pattern 95 % of the swing of the others (phsel_static, tt, 2.0 GHz)
xpass branch0 pass seltail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* the device on the rising side of each phase pulls seln down
* 8 um lowers the branch's source for the steering devices beneath
xphase0p seln op branch0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xphase0n selp on branch0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xphase1p seln mp branch1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xphase1n selp mn branch1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xphase2p seln on branch2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xphase2n selp op branch2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xphase3p seln mn branch3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xphase3n selp mp branch3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xrselp vdd selp vss sky130_fd_pr__res_high_po_2p85 l=10.16
xrseln vdd seln vss sky130_fd_pr__res_high_po_2p85 l=10.16
cwire_seltail seltail vss 3f
cwire_branch0 branch0 vss 2f
cwire_branch1 branch1 vss 2f
cwire_branch2 branch2 vss 2f
cwire_branch3 branch3 vss 2f
cwire_selp selp vss 10f
cwire_seln seln vss 10f

* pd is unused, since every current here comes from nb_ps, which presc_bias pulls to vss
.ends presc_phsel

* level shift of a CML phase by 0.25 V, flat in frequency
* the capacitor carries the edges and the resistor the level, which the 20 uA sink sets
.subckt presc_phsel_shift vdd vss in out nb_ps
* 0.8 um copies 20 uA from the 4 um diode
xsink out nb_ps vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 12.5 kohm
xrshift in out vss sky130_fd_pr__res_high_po_0p35 l=11.6
* 100 fF against about 20 fF of clocked gates
xcshift in out sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwire_out out vss 5f
.ends presc_phsel_shift

* the same for an enable, by 0.33 V onto the steering level
.subckt presc_phsel_shiftenable vdd vss in out nb_ps
xsink out nb_ps vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 18.3 kohm
xrshift in out vss sky130_fd_pr__res_high_po_0p35 l=17.4
* 810 fF against about 30 fF at the steering gate
xcshift in out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_out out vss 5f
.ends presc_phsel_shiftenable

* the same for common, by 0.27 V, so pass comes near the select level in a fallback pattern
* although common carries 1.3 times the load
.subckt presc_phsel_shiftpass vdd vss in out nb_ps
xsink out nb_ps vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 15.1 kohm
xrshift in out vss sky130_fd_pr__res_high_po_0p35 l=14.2
* 810 fF against about 15 fF at the pass gate, as for the enables
xcshift in out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_out out vss 5f
.ends presc_phsel_shiftpass

* CML flip-flop on the rising edge of clock
.subckt presc_phsel_flop vdd vss clock clockb datap datan nb_ps q qb

* tails, 50 uA master and 100 uA slave
xtailm tailm nb_ps vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtails tails nb_ps vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* clocked pairs, 12.5 uA/um at the crossing, as the tails are scaled
xcm1 mtrack clockb tailm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2 mhold clock tailm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs1 strack clock tails vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2 shold clockb tails vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* master, taking the request against the reference
* A request line swings rail to rail, so its device is small and the pair steers fully.
* 1 um pairs, the least load on the request line and on the slave's gates
xmt1 mb datap mtrack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 m datan mtrack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx1 m mb mhold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx2 mb m mhold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 9 kohm, 0.45 V
xrm vdd m vss sky130_fd_pr__res_high_po_0p69 l=18
xrmb vdd mb vss sky130_fd_pr__res_high_po_0p69 l=18

* slave, 2 um pairs for 100 uA
xst1 qb m strack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst2 q mb strack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsx1 q qb shold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsx2 qb q shold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.5 kohm, 0.45 V
xrq vdd q vss sky130_fd_pr__res_high_po_0p69 l=8.44
xrqb vdd qb vss sky130_fd_pr__res_high_po_0p69 l=8.44

cwire_m m vss 3f
cwire_mb mb vss 3f
cwire_q q vss 5f
cwire_qb qb vss 5f
cwire_mtrack mtrack vss 1f
cwire_mhold mhold vss 1f
cwire_strack strack vss 1f
cwire_shold shold vss 1f
.ends presc_phsel_flop

* enable gate, single level
* Any of the three paths steals the tail from the middle device and pulls enable low.
.subckt presc_phsel_enable vdd vss low next third fourth middle nb_ps enable common
* 150 uA
* The selects of a move are 0.25 V apart 330 ps after the new phase rises at ss_cold, 170 ps before
* the old phase falls (division bench, mc high, 2.0 GHz).
xtail tail nb_ps vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
* 4 um inputs at 37 uA/um when one takes it all
xlow enable low tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext enable next tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the series pair is twice as wide to steal as hard as one device
xthird enable third series vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xfourth series fourth tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xmiddle common middle tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.6 kohm, 0.54 V
xrenable vdd enable vss sky130_fd_pr__res_high_po_0p69 l=6.52
cwire_enable enable vss 3f
cwire_tail tail vss 1f
cwire_series series vss 1f
.ends presc_phsel_enable
