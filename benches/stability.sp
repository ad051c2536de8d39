prescaler self-bias loop stability

.param fin=2e9 vid=0.2
.include $ROOT/cells/presc_cml2cmos.spice
.include $ROOT/cells/presc_inbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vcm cm 0 {vdd-0.3}

* converter with both feedback ports opened
* the cml inputs rest at vdd - 0.3 V behind their 1 kohm sources
.subckt cml2cmos_open vdd pd cm fba outa fbb outb
rp cm cp 1k
rn cm cn 1k
xheader vdd 0 pd vsup presc_cml2cmos_header
xa vdd 0 vsup pd pd cp ina outa fba inb outb drive presc_cml2cmos_stage
xb vdd 0 vsup pd pd cn inb outb fbb ina outa dummy presc_cml2cmos_stage
cload drive 0 20f
cwire_drive drive 0 10f
cwire_dummy dummy 0 10f
* the logic clock and the release flip-flop on the first stage, and the modulus logic on clk
xclock vdd 0 outa outb vdd clk enable presc_cml2cmos_clock
xlogic vdd 0 clk 0 vdd request0 request1 request2 request3 presc_dmlogic
.ends cml2cmos_open

* The feedback and cross resistors are equal, so the two self-bias loops of the converter split
* into a common-mode and a differential loop. Both ports are driven in phase or in antiphase.
* Each mode gets a voltage and a current injection, because the resistor load is not much larger
* than the inverter output impedance and voltage injection alone overstates the loop gain.

* common mode
xcmv vdd pd cm fbcmv1 outcmv1 fbcmv2 outcmv2 cml2cmos_open
vcmv1 fbcmv1 outcmv1 dc 0 ac 1
vcmv2 fbcmv2 outcmv2 dc 0 ac 1
xcmi vdd pd cm fbcmi1 outcmi1 fbcmi2 outcmi2 cml2cmos_open
vcmi1 fbcmi1 outcmi1 dc 0
vcmi2 fbcmi2 outcmi2 dc 0
icmi1 0 fbcmi1 dc 0 ac 1
icmi2 0 fbcmi2 dc 0 ac 1

* differential mode
xdmv vdd pd cm fbdmv1 outdmv1 fbdmv2 outdmv2 cml2cmos_open
vdmv1 fbdmv1 outdmv1 dc 0 ac 1
vdmv2 fbdmv2 outdmv2 dc 0 ac 1 180
xdmi vdd pd cm fbdmi1 outdmi1 fbdmi2 outdmi2 cml2cmos_open
vdmi1 fbdmi1 outdmi1 dc 0
vdmi2 fbdmi2 outdmi2 dc 0
idmi1 0 fbdmi1 dc 0 ac 1
idmi2 0 fbdmi2 dc 0 ac 1 180

* input buffer common-mode loop, opened between its output tap and its gate resistors
* Each copy has its own bias block, sources, second stage and core, so the two injections do not couple.
vbench bench 0 {vdd}
ibiasv bench ibiasv 100u
xbiasv vdd 0 ibiasv 0 nb_inv nb_twv nb_msv nb_psv pdbv readyv presc_bias
rsourcepv inpv 0 50
rsourcenv innv 0 50
xinbufv vdd 0 inpv innv nb_inv firstpv firstnv tapv commonv presc_inbuf_stage
xlimiterv vdd 0 firstpv firstnv nb_inv ckpv cknv presc_inbuf_limiter
cwire_firstpv firstpv 0 4f
cwire_firstnv firstnv 0 4f
xtwdivv vdd 0 ckpv cknv nb_twv i1v i2v i3v i4v presc_twdiv
vinbufv commonv tapv dc 0 ac 1

ibiasi bench ibiasi 100u
xbiasi vdd 0 ibiasi 0 nb_ini nb_twi nb_msi nb_psi pdbi readyi presc_bias
rsourcepi inpi 0 50
rsourceni inni 0 50
xinbufi vdd 0 inpi inni nb_ini firstpi firstni tapi commoni presc_inbuf_stage
xlimiteri vdd 0 firstpi firstni nb_ini ckpi ckni presc_inbuf_limiter
cwire_firstpi firstpi 0 4f
cwire_firstni firstni 0 4f
xtwdivi vdd 0 ckpi ckni nb_twi i1i i2i i3i i4i presc_twdiv
vinbufi commoni tapi dc 0
iinbufi 0 commoni dc 0 ac 1

.control
set num_threads=1
save v(outcmv1) v(fbcmv1) i(vcmi1) v(outdmv1) v(fbdmv1) i(vdmi1) v(tapv) v(commonv) i(vinbufi)
ac dec 40 1e3 1e11

* middlebrook loop gains
let tv_cm = -v(outcmv1)/v(fbcmv1)
let ti_cm = i(vcmi1)/(1 - i(vcmi1))
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let tv_dm = -v(outdmv1)/v(fbdmv1)
let ti_dm = i(vdmi1)/(1 - i(vdmi1))
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)

let tv_in = -v(tapv)/v(commonv)
let ti_in = i(vinbufi)/(1 - i(vinbufi))
let t_in = (tv_in*ti_in - 1)/(tv_in + ti_in + 2)

let cm_db = db(t_cm)
let cm_deg = 180/pi*cph(t_cm)
let dm_db = db(t_dm)
let dm_deg = 180/pi*cph(t_dm)
let in_db = db(t_in)
let in_deg = 180/pi*cph(t_in)
let in_dc = in_db[0]
let in_peak = vecmax(in_db)
let cm_dc = cm_db[0]
let dm_dc = dm_db[0]
let cm_peak = vecmax(cm_db)
let dm_peak = vecmax(dm_db)
echo "cml2cmos_cm_dc_gain_db = $&cm_dc"
echo "cml2cmos_dm_dc_gain_db = $&dm_dc"
echo "inbuf_cm_dc_gain_db = $&in_dc"

* phase margins
* A loop whose gain stays under 1 cannot ring and is given 180 degrees. The differential loop of
* the converter is one, because the two resistors into each input carry equal and opposite signals.
* The buffer's common-mode loop is another, because its tail current source fixes the output
* common mode.
if cm_peak > 0
  meas ac ugf_cm when cm_db=0 fall=last
  meas ac phase_cm find cm_deg at=ugf_cm
  let pm_cm = 180 + phase_cm
else
  echo "cml2cmos common-mode loop gain stays under 1"
  let pm_cm = 180
end
if dm_peak > 0
  meas ac ugf_dm when dm_db=0 fall=last
  meas ac phase_dm find dm_deg at=ugf_dm
  let pm_dm = 180 + phase_dm
else
  echo "cml2cmos differential loop gain stays under 1"
  let pm_dm = 180
end
if in_peak > 0
  meas ac ugf_in when in_db=0 fall=last
  meas ac phase_in find in_deg at=ugf_in
  let pm_in = 180 + phase_in
else
  echo "inbuf common-mode loop gain stays under 1"
  let pm_in = 180
end
echo "pm_deg = $&pm_cm"
echo "pm_deg = $&pm_dm"
echo "pm_deg = $&pm_in"
.endc

.end
