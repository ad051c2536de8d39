* chain with the phase selector, included by the phase selector's decks

.include $ROOT/cells/presc_cml2cmos.spice
* The converter's first stage clocks the request flip-flops, and presc_cml2cmos does not bring it
* out, so its top level is repeated here with outa as a port.
.subckt phsel_converter vdd vss inp inn pd pdb ready out clock
xheader vdd vss pd vsup presc_cml2cmos_header
xa vdd vss vsup pd hold inp ina clock clock inb outb out presc_cml2cmos_stage
xb vdd vss vsup pd hold inn inb outb outb ina clock dummy presc_cml2cmos_stage
xrelease clock ready ready vss vss vdd vdd enable sky130_fd_sc_hd__dfrtp_1
xholdn hold enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp hold enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_dummy dummy vss 10f
cwire_enable enable vss 2f
cwire_hold hold vss 5f
.ends phsel_converter

* the selector has its own supply pin, vsel, so that its current is read alone
.subckt phsel_chain vdd vss vsel inp inn ibias pd request0 request1 request2 request3 ready clock out
xbias vdd vss ibias pd nb_in nb_tw nb_ms nb_ps pdb ready presc_bias
xinbuf vdd vss inp inn nb_in ckp ckn presc_inbuf
xtwdiv vdd vss ckp ckn nb_tw i1 i2 i3 i4 presc_twdiv
xmsdiv vdd vss i1 i2 i3 i4 nb_ms mp mn op on presc_msdiv
xphsel vsel vss mp mn op on request0 request1 request2 request3 nb_ps pd selp seln presc_phsel
xcml2cmos vdd vss selp seln pd pdb ready out clock phsel_converter

* wire estimates as in the top
cwire_nb_in nb_in vss 15f
cwire_nb_tw nb_tw vss 15f
cwire_nb_ms nb_ms vss 20f
cwire_nb_ps nb_ps vss 20f
cwire_pdb pdb vss 20f
cwire_pd pd vss 20f
cwire_ready ready vss 15f
cwire_ckp ckp vss 6f
cwire_ckn ckn vss 6f
cwire_i1 i1 vss 2f
cwire_i2 i2 vss 2f
cwire_i3 i3 vss 2f
cwire_i4 i4 vss 2f
* the four phases run about 50 um to the selector
cwire_mp mp vss 5f
cwire_mn mn vss 5f
cwire_op op vss 5f
cwire_on on vss 5f
cwire_selp selp vss 5f
cwire_seln seln vss 5f
cwire_clock clock vss 3f
cwire_out out vss 5f
.ends phsel_chain
