.subckt presc_msdiv vdd vss i1 i2 i3 i4 nb_ms mp mn op on

* local bias
xdiode nb_ms nb_ms vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
cwire_nb nb_ms vss 5f

* latch tails
* 5.5 x the diode, 0.52 mA at ss_cold with the clock at its crossing (stack table of twdiv_design.py)
xtailm tailm nb_ms vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=11 ad=3.48 as=3.48 pd=5.48 ps=5.48
xtails tails nb_ms vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=11 ad=3.48 as=3.48 pd=5.48 ps=5.48
cwire_tailm tailm vss 3f
cwire_tails tails vss 3f

* clock bias replica
* The feed sets the replica current and leaves the tail copy in triode at 50 to 130 mV, so cbias
* is the lvt diode's vgs plus the lift. That holds the latch tail at 0.263 V against a vdsat of
* 0.213 V at the clock crossing at ss_cold (stack table of twdiv_design.py).
* The feed also pulls cbias to vdd while the tails are off, so after pd the clock gates start above
* their bias instead of starving the latches.
* 30 kohm feed, 16 to 29 uA, under the 48 uA the tail copy sinks at ff_hot
xrfeed vdd cbias vss sky130_fd_pr__res_high_po_0p35 l=29.14
* 14 kohm lift, 0.24 to 0.36 V
xrlift cbias replica vss sky130_fd_pr__res_high_po_0p35 l=13.08
* 1 um at 16 to 29 uA/um against the clocked pair's 19 to 22 uA/um at the crossing
xreplica replica replica reptail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail reptail nb_ms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_cbias cbias vss 5f

* phase summing
* Each drain carries one small capacitor, and the phases are summed on the buffer's gates before
* any device limits them. A drain sees the whole 14.4 fF where its two summed phases move apart
* and -4.4 to +9.7 fF where they move together (drain load table of twdiv_design.py, ss_hot).
xcs1 i1 g12 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcs2 i2 g12 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcs3 i3 g34 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcs4 i4 g34 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* 150 kohm rests the gates on the clock bias, whose current density they share, with a time
* constant of 5.3 ns at ff_cold and 5.5 ns at ff_hot (ac of the divider alone)
xrg12 cbias g12 vss sky130_fd_pr__res_high_po_0p35 l=160
xrg34 cbias g34 vss sky130_fd_pr__res_high_po_0p35 l=160
* about 80 um from the capacitors beside the core
cwire_g12 g12 vss 11f
cwire_g34 g34 vss 11f

* summing buffer
* 3 x the diode, 0.3 mA. The g34 device draws from buf12, so buf12 rises with i1 + i2.
* The pair does not limit on its 0.17 V input, so its 2.0 kohm loads set the latch clock, 0.25 Vppd at
* the end of a half period at the weakest point (div, ff_hot, 1.0 GHz, vid 0.2, latch_clock_end_vppd).
xsbtail sbtail nb_ms vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
xsb12 buf34 g12 sbtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsb34 buf12 g34 sbtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xrbuf12 vdd buf12 vss sky130_fd_pr__res_high_po_2p85 l=16.29
xrbuf34 vdd buf34 vss sky130_fd_pr__res_high_po_2p85 l=16.29
cwire_sbtail sbtail vss 3f
cwire_buf12 buf12 vss 5f
cwire_buf34 buf34 vss 5f

* latch clock coupling
* 7.6 um, the area of the two 62 fF capacitors it replaces. 43 kohm gives a time constant of
* 5.3 ns at ff_cold and 5.6 ns at ff_hot (ac of the divider alone), where 36 kohm gave 4.7 ns.
xc12 buf12 sum12 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc34 buf34 sum34 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xrb12 cbias sum12 vss sky130_fd_pr__res_high_po_0p35 l=42
xrb34 cbias sum34 vss sky130_fd_pr__res_high_po_0p35 l=42
* bottom plates and wiring
cwire_sum12 sum12 vss 8f
cwire_sum34 sum34 vss 8f

* master clocked pair, tracking while i1 + i2 is above i3 + i4
* Each hold device is twice as wide as its track device, so both latches hold through the clock
* crossing. With equal 12 um devices the slave fell halfway back whenever the master switched and
* out gave extra pulses (div, ff_hot, 1.0 GHz, vid 0.4, ratio 0.79).
xcm1 mtrack sum12 tailm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xcm2 mhold sum34 tailm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
cwire_mtrack mtrack vss 3f
cwire_mhold mhold vss 3f

* slave clocked pair
xcs1 strack sum34 tails vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xcs2 shold sum12 tails vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
cwire_strack strack vss 3f
cwire_shold shold vss 3f

* master latch
* 8 um pairs in 4 um fingers, 130 to 165 ps from 20 to 80 % at the master (div, 1.0 GHz)
* Avoid lvt w = 6, nf = 2, whose model bin passes 44 % of the current of nf = 1 at ff_hot.
xmt1 mp on mtrack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xmt2 mn op mtrack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xmx1 mp mn mhold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xmx2 mn mp mhold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* 1.2 kohm, 1.04 vppd at the slave at ss_hot (div, 2.0 GHz, vid 0.2)
xrmp vdd mp vss sky130_fd_pr__res_high_po_2p85 l=9.263
xrmn vdd mn vss sky130_fd_pr__res_high_po_2p85 l=9.263
cwire_mp mp vss 10f
cwire_mn mn vss 10f

* slave latch
xst1 op mp strack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xst2 on mn strack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsx1 op on shold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsx2 on op shold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xrop vdd op vss sky130_fd_pr__res_high_po_2p85 l=9.263
xron vdd on vss sky130_fd_pr__res_high_po_2p85 l=9.263
cwire_op op vss 10f
cwire_on on vss 10f

.ends presc_msdiv
