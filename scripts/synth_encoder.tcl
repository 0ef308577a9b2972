yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set out_dir build/encoder

set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# READ
read_liberty -lib $liberty
read_slang rtl/encoder.sv
hierarchy -check -top encoder

# GENERIC SYNTHESIS
synth -top encoder -flatten

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# CHECKS AND OUTPUT
check -assert -mapped
stat -liberty $liberty

file mkdir $out_dir
write_json $out_dir/encoder.json
write_verilog -noattr $out_dir/encoder_mapped.v
