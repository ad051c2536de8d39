.subckt presc_twdiv vdd vss ckp ckn nb_tw i1 i2 i3 i4

* local bias
xdiode nb_tw nb_tw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 x the diode for 1.0 mA from a 100 uA line
xtail tail nb_tw vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.5

* clocked pair
* 12 um keeps vds of the tail above 0.3 V at the clock peak
xt5 s13 ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
xt6 s24 ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32

* interwoven pairs
* 8 um gives an overdrive near 0.15 V at 1 mA, under the 0.2 V pair input
xt1 i1 b1 s13 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xt3 i3 b3 s13 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xt2 i2 b2 s24 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xt4 i4 b4 s24 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74

* drain loads
* 1.0 kohm x 1.0 mA puts the wave's mean about 0.25 V under vdd
xrc1 vdd i1 vss sky130_fd_pr__res_high_po_2p85 l=7.52
xrc2 vdd i2 vss sky130_fd_pr__res_high_po_2p85 l=7.52
xrc3 vdd i3 vss sky130_fd_pr__res_high_po_2p85 l=7.52
xrc4 vdd i4 vss sky130_fd_pr__res_high_po_2p85 l=7.52

* coupling ring
* r = ra / (rbl + ra) = 0.75 with rbl + ra = 1.0 kohm
xrbl1 i1 b4 vss sky130_fd_pr__res_high_po_2p85 l=0.94
xra1 b4 i2 vss sky130_fd_pr__res_high_po_2p85 l=5.32
xrbl2 i2 b1 vss sky130_fd_pr__res_high_po_2p85 l=0.94
xra2 b1 i3 vss sky130_fd_pr__res_high_po_2p85 l=5.32
xrbl3 i3 b2 vss sky130_fd_pr__res_high_po_2p85 l=0.94
xra3 b2 i4 vss sky130_fd_pr__res_high_po_2p85 l=5.32
xrbl4 i4 b3 vss sky130_fd_pr__res_high_po_2p85 l=0.94
xra4 b3 i1 vss sky130_fd_pr__res_high_po_2p85 l=5.32

.ends presc_twdiv
