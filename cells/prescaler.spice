.subckt prescaler vdd vss inp inn ibias pd mc out

xbias vdd vss ibias pd nb_in nb_tw nb_ms nb_ps pdb ready presc_bias
xinbuf vdd vss inp inn nb_in ckp ckn presc_inbuf
xtwdiv vdd vss ckp ckn nb_tw i1 i2 i3 i4 presc_twdiv
xmsdiv vdd vss i1 i2 i3 i4 nb_ms mp mn op on presc_msdiv
xphsel vdd vss mp mn op on request0 request1 request2 request3 nb_ps pd selp seln presc_phsel
xdmlogic vdd vss clk mc ready request0 request1 request2 request3 presc_dmlogic
xcml2cmos vdd vss selp seln pd pdb ready out clk presc_cml2cmos
xwires vss nb_in nb_tw nb_ms nb_ps pdb pd ready ckp ckn i1 i2 i3 i4 mp mn op on selp seln request0 request1 request2 request3 clk mc out presc_wires

.ends prescaler

* Benches that rebuild part of the chain take the same wire estimates from here.
.subckt presc_wires vss nb_in nb_tw nb_ms nb_ps pdb pd ready ckp ckn i1 i2 i3 i4 mp mn op on selp seln request0 request1
+ request2 request3 clk mc out

* about 0.1 fF per um of minimum metal
* bias lines run about 150 um along the blocks
cwire_nb_in nb_in vss 15f
cwire_nb_tw nb_tw vss 15f
cwire_nb_ms nb_ms vss 20f
cwire_nb_ps nb_ps vss 20f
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
cwire_mp mp vss 5f
cwire_mn mn vss 5f
cwire_op op vss 5f
cwire_on on vss 5f
cwire_selp selp vss 5f
cwire_seln seln vss 5f
* the logic sits beside the selector, about 30 um from its request inputs
cwire_request0 request0 vss 3f
cwire_request1 request1 vss 3f
cwire_request2 request2 vss 3f
cwire_request3 request3 vss 3f
cwire_clk clk vss 5f
cwire_mc mc vss 10f
cwire_out out vss 5f

.ends presc_wires
