.subckt presc_inbuf vdd vss inp inn nb_in ckp ckn
xstage vdd vss inp inn nb_in ckp ckn common common presc_inbuf_stage
.ends presc_inbuf

* the common-mode loop is open between tap and gates so the stability bench can inject there
.subckt presc_inbuf_stage vdd vss inp inn nb_in ckp ckn tap common

* local bias, 12 x the diode for 1.2 mA
xdiode nb_in nb_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xtail tail nb_in vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06

* input coupling
* 0.2 pF against about 70 fF of gate and miller load keeps three quarters of the signal
xcinp inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input pair
* wide lvt pair runs at low overdrive for a high gm/id
xinp ckn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06
xinn ckp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06

* loads
* 257 ohm shared drop sets the output common mode about 0.5 V under vdd
xrshared vdd top vss sky130_fd_pr__res_high_po_2p85 l=1.0
* 394 ohm per side gives 0.61 vppd of clock from 200 mvppd at tt and 2 GHz (div bench), 0.95 vppd limiting
xrloadp top ckp vss sky130_fd_pr__res_high_po_2p85 l=2.2
xrloadn top ckn vss sky130_fd_pr__res_high_po_2p85 l=2.2

* self-bias from the output common mode
* 5 kohm taps load each output by under 8 %
xrtapp ckp tap vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrtapn ckn tap vss sky130_fd_pr__res_high_po_0p69 l=9.5
* 3 kohm with 0.2 pF is a 0.7 ns differential and 1.8 ns common-mode time constant
xrgatep common gatep vss sky130_fd_pr__res_high_po_0p69 l=5.25
xrgaten common gaten vss sky130_fd_pr__res_high_po_0p69 l=5.25

cwire_tail tail vss 5f
cwire_top top vss 5f
.ends presc_inbuf_stage
