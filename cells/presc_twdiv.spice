.subckt presc_twdiv vdd vss ckp ckn nb_tw i1 i2 i3 i4

* local bias, 10 x the diode for 1.0 mA
* 80 um brings the tail's vdsat from 0.21 to 0.15 V, because at ss_cold and 1.62 V the clock
* common mode leaves it 0.199 V; its low vds against the diode's then gives 0.80 mA there
* (stack table of twdiv_design.py)
xdiode nb_tw nb_tw vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=1.16 ps=7.74
xtail tail nb_tw vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=5.8 ps=17.28

* clocked pair
* 12 um steers the whole tail at tt and 96 % at ff_hot with the clock of a 200 mVppd input at
* 1.0 GHz (twdiv_design.py)
xt5 source13 ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
xt6 source24 ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32

* interwoven pairs
* 32 um gives the transconductance for a holding gain of 1.75 at ff_hot (twdiv_design.py)
xt1 i1 b1 source13 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xt3 i3 b3 source13 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xt2 i2 b2 source24 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xt4 i4 b4 source24 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22

* drain loads, 2.0 kohm for the holding gain and a 107 ps step at ss_cold with the divider's
* summing load (twdiv_design.py)
xrc1 vdd i1 vss sky130_fd_pr__res_high_po_2p85 l=16.29
xrc2 vdd i2 vss sky130_fd_pr__res_high_po_2p85 l=16.29
xrc3 vdd i3 vss sky130_fd_pr__res_high_po_2p85 l=16.29
xrc4 vdd i4 vss sky130_fd_pr__res_high_po_2p85 l=16.29

* coupling ring
* rbl 1.3 kohm and ra 0.7 kohm give r = 0.35. With the measured clock, twdiv_design.py finds tsc
* 1.82 x ts at ff_hot (0.91 against 0.50 ns) and would take 0.30 for a margin of 2, but its sine
* clock switches more slowly than the limited one, and the chain divides at ff_hot, 1.0 GHz from
* 100 mVppd (div, extracted core, ratio 4.0042 in the make sensitivity run).
xrbl1 i1 b4 vss sky130_fd_pr__res_high_po_2p85 l=10.15
xra1 b4 i2 vss sky130_fd_pr__res_high_po_2p85 l=4.89
xrbl2 i2 b1 vss sky130_fd_pr__res_high_po_2p85 l=10.15
xra2 b1 i3 vss sky130_fd_pr__res_high_po_2p85 l=4.89
xrbl3 i3 b2 vss sky130_fd_pr__res_high_po_2p85 l=10.15
xra3 b2 i4 vss sky130_fd_pr__res_high_po_2p85 l=4.89
xrbl4 i4 b3 vss sky130_fd_pr__res_high_po_2p85 l=10.15
xra4 b3 i1 vss sky130_fd_pr__res_high_po_2p85 l=4.89

.ends presc_twdiv
