* chain with the phase selector, included by the phase selector's decks
* The request lines are ports, so a deck can drive them from kit cells of its own.

.include $ROOT/cells/presc_cml2cmos.spice
.include $ROOT/cells/prescaler.spice

* the selector has its own supply pin, vsel, so that its current is read alone
.subckt phsel_chain vdd vss vsel inp inn ibias pd mc request0 request1 request2 request3 ready clk out
xbias vdd vss ibias pd nb_in nb_tw nb_ms nb_ps pdb ready presc_bias
xinbuf vdd vss inp inn nb_in ckp ckn presc_inbuf
xtwdiv vdd vss ckp ckn nb_tw i1 i2 i3 i4 presc_twdiv
xmsdiv vdd vss i1 i2 i3 i4 nb_ms mp mn op on presc_msdiv
xphsel vsel vss mp mn op on request0 request1 request2 request3 nb_ps pd selp seln presc_phsel
xcml2cmos vdd vss selp seln pd pdb ready out clk presc_cml2cmos
xwires vss nb_in nb_tw nb_ms nb_ps pdb pd ready ckp ckn i1 i2 i3 i4 mp mn op on selp seln request0 request1
+ request2 request3 clk mc out presc_wires
.ends phsel_chain
