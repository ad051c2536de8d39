.subckt prescaler vdd vss inp inn ibias pd out

xbias vdd vss ibias pd nb_in nb_tw nb_ms pdb ready presc_bias
xinbuf vdd vss inp inn nb_in ckp ckn presc_inbuf
xtwdiv vdd vss ckp ckn nb_tw i1 i2 i3 i4 presc_twdiv
xmsdiv vdd vss i1 i2 i3 i4 nb_ms op on presc_msdiv
xcml2cmos vdd vss op on pd pdb ready out presc_cml2cmos

* wire estimates, about 0.1 fF per um of minimum metal
* bias lines run about 150 um along the blocks
cwire_nb_in nb_in vss 15f
cwire_nb_tw nb_tw vss 15f
cwire_nb_ms nb_ms vss 20f
cwire_pdb pdb vss 20f
cwire_pd pd vss 20f
cwire_ready ready vss 15f
* signal nets between neighbouring blocks, 40 to 80 um
cwire_ckp ckp vss 6f
cwire_ckn ckn vss 6f
* The divider's summing capacitors sit beside the core's drains, so i1 to i4 run only a few um
* and the route to the divider carries its two summing nodes, whose wire is in presc_msdiv.
cwire_i1 i1 vss 2f
cwire_i2 i2 vss 2f
cwire_i3 i3 vss 2f
cwire_i4 i4 vss 2f
cwire_op op vss 5f
cwire_on on vss 5f
cwire_out out vss 5f
.ends prescaler
