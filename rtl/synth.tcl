yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic

# special-purpose cells that abc must not pick
set avoid {
    *lpflow* *probe* *clkdly* *dlygate* *dlymetal* *dlclkp* *sdlclkp* *clkinv* *clkbuf*
    *tap* *fill* *decap* *diode* *conb* *macro_sparecell* *buf_16* *inv_16* *ha_* *fa_* *fah*
}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

# read and elaborate
read_liberty -lib $liberty
read_slang rtl/presc_dmlogic.sv --top presc_dmlogic
hierarchy -check -top presc_dmlogic
yosys proc
opt_dff

# the registers are the RTL's own dfrbp_1 instances, so nothing else may infer one
select -assert-none {t:$adff} {t:$dff} {t:$dlatch} %u
synth -top presc_dmlogic -flatten
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants through the kit's tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

check -assert
select -assert-count 4 t:sky130_fd_sc_hd__dfrbp_1
select -assert-none t:*df* t:*dl* %u {t:$*} %u t:sky130_fd_sc_hd__dfrbp_1 %d
tee -o $out/stat.txt stat -liberty $liberty
write_json $out/presc_dmlogic.json
write_verilog -noattr $out/presc_dmlogic.v
