.subckt presc_msdiv vdd vss i1 i2 i3 i4 nb_ms op on

* local bias
xdiode nb_ms nb_ms vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
cwire_nb nb_ms vss 5f

* half pair tails
* 181 uA each, two fingers because 1.5 to 1.75 um fingers at l = 0.5 hit a model bin with negative pclm
xtailm13 tailm13 nb_ms vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16
xtailm24 tailm24 nb_ms vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16
xtails13 tails13 nb_ms vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16
xtails24 tails24 nb_ms vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16
cwire_tailm13 tailm13 vss 3f
cwire_tailm24 tailm24 vss 3f
cwire_tails13 tails13 vss 3f
cwire_tails24 tails24 vss 3f

* keeper tails
* Each cross pair gets a standing 93 uA, a quarter of the clocked current. Within every
* half period one half pair is balanced, and the coupling droop tilts it towards the
* opposite side, so without this current the holding latch flips at 1 GHz.
xkeepm mhold nb_ms vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xkeeps shold nb_ms vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* clock bias replica
* 23 uA through a wide lvt diode holds cbias 0.70 to 0.75 V under vdd with about 3 kohm source resistance
xrepsink cbias nb_ms vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepdiode vdd vdd cbias vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
cwire_cbias cbias vss 5f

* phase coupling
* 200 fF and 4.7 kohm give 1.2 to 2.0 ns over the corners, slowest at ss_hot
xcc1 i1 g1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 i2 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc3 i3 g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc4 i4 g4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb1 cbias g1 vss sky130_fd_pr__res_high_po_1p41 l=19
xrb2 cbias g2 vss sky130_fd_pr__res_high_po_1p41 l=19
xrb3 cbias g3 vss sky130_fd_pr__res_high_po_1p41 l=19
xrb4 cbias g4 vss sky130_fd_pr__res_high_po_1p41 l=19
cwire_g1 g1 vss 8f
cwire_g2 g2 vss 8f
cwire_g3 g3 vss 8f
cwire_g4 g4 vss 8f

* master clocked half pairs, tracking while i1 + i2 is above i3 + i4
* 10 um keeps each half pair switched by 0.3 V of phase difference
xcm1 mtrack g1 tailm13 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xcm3 mhold g3 tailm13 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xcm2 mtrack g2 tailm24 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xcm4 mhold g4 tailm24 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
cwire_mtrack mtrack vss 3f
cwire_mhold mhold vss 3f

* slave clocked half pairs
xcs1 shold g1 tails13 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xcs3 strack g3 tails13 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xcs2 shold g2 tails24 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xcs4 strack g4 tails24 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
cwire_strack strack vss 3f
cwire_shold shold vss 3f

* master latch
* track pair at 5 um since w = 4, nf = 2 has negative pclm at ff
xmt1 mp on mtrack vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
xmt2 mn op mtrack vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
* 16 um cross pair stays switched on the 0.15 V left when the track pair pushes against it
xmx1 mp mn mhold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xmx2 mn mp mhold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* 1.6 kohm at 0.45 mA, common mode 0.37 V under vdd
xrmp vdd mp vss sky130_fd_pr__res_high_po_2p85 l=12.8
xrmn vdd mn vss sky130_fd_pr__res_high_po_2p85 l=12.8
cwire_mp mp vss 10f
cwire_mn mn vss 10f

* slave latch
xst1 op mp strack vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
xst2 on mn strack vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
xsx1 op on shold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xsx2 on op shold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xrop vdd op vss sky130_fd_pr__res_high_po_2p85 l=12.8
xron vdd on vss sky130_fd_pr__res_high_po_2p85 l=12.8
cwire_op op vss 10f
cwire_on on vss 10f

.ends presc_msdiv
