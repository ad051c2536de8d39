* pair, extracted by Magic
.subckt pair vdd vss inp inn outp outn tail
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X3 tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.62
+ ps=4.62 w=2 l=0.15
X4 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=35.34 ps=260.9 w=2 l=0.15
X6 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=4 l=0.15
X7 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=16.29
X8 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=16.29
X9 vss vss vss sky130_fd_pr__res_high_po_2p85 l=16.29
C0 outp vss 3.1f
C1 outn inp 0.4f
.ends
