.subckt presc_inbuf vdd vss inp inn nb_in ckp ckn
xinput vdd vss inp inn nb_in firstp firstn common common presc_inbuf_stage
xlimiter vdd vss firstp firstn nb_in ckp ckn presc_inbuf_limiter

* about 40 um between the stages
cwire_firstp firstp vss 4f
cwire_firstn firstn vss 4f
.ends presc_inbuf

* the common-mode loop is open between tap and gates so the stability bench can inject there
.subckt presc_inbuf_stage vdd vss inp inn nb_in ckp ckn tap common

* local bias, 12 x the diode for 1.2 mA
xdiode nb_in nb_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xtail tail nb_in vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06

* input coupling
* 0.3 pF passes 0.78 (ff_hot) to 0.91 (ss_cold) of the pin signal to the gates at 1.0 GHz (ac of the chain)
xcinp inp gatep sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcinn inn gaten sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* input pair
* l = 0.18 has twice the output resistance of l = 0.15, which would halve the gain of the 850 ohm loads
xinp ckn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.18 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.22
xinn ckp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.18 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.22

* loads
* There is no shared resistor, so the whole drop goes into gain (3.8 at tt and 3.0 at ff_hot, 1.0 GHz).
* 850 ohm puts the common mode 0.55 V under vdd at ss_cold, which leaves both tails 70 mV above vdsat.
xrloadp vdd ckp vss sky130_fd_pr__res_high_po_2p85 l=7.53
xrloadn vdd ckn vss sky130_fd_pr__res_high_po_2p85 l=7.53

* self-bias from the output common mode
* 3.3 kohm taps and 1.5 kohm gate resistors give a 0.65 ns differential and a 1.8 ns (tt) to 1.9 ns (ss)
* common-mode time constant with the coupling capacitors
xrtapp ckp tap vss sky130_fd_pr__res_high_po_0p69 l=6.53
xrtapn ckn tap vss sky130_fd_pr__res_high_po_0p69 l=6.53
xrgatep common gatep vss sky130_fd_pr__res_high_po_0p69 l=1.63
xrgaten common gaten vss sky130_fd_pr__res_high_po_0p69 l=1.63

cwire_tail tail vss 5f
.ends presc_inbuf_stage

.subckt presc_inbuf_limiter vdd vss inp inn nb_in ckp ckn

* tail, 8 x the input stage's diode for 0.86 mA
xtail tail nb_in vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9

* limiting pair
* gain of 2.4 at tt and 2.0 at ff_hot into the core's clocked pair (ac of the chain)
xinp ckn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.18 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.22
xinn ckp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.18 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.22

* loads
* 378 ohm limits the clock to 0.78 Vppd at ss_hot from 400 mVppd and still gives 0.45 Vppd at ff_hot
* from 100 mVppd (div bench, 1.0 GHz, extracted core)
* the shared 411 ohm puts the clock common mode at 1.08 V at ss_cold for the core tail's headroom
xrshared vdd top vss sky130_fd_pr__res_high_po_2p85 l=2.5
xrloadp top ckp vss sky130_fd_pr__res_high_po_2p85 l=2.40
xrloadn top ckn vss sky130_fd_pr__res_high_po_2p85 l=2.40

cwire_tail tail vss 5f
cwire_top top vss 5f
.ends presc_inbuf_limiter
