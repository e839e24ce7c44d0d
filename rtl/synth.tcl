# rfsw_seq onto sg13g2_stdcell (run from the repository root: yosys -c rtl/synth.tcl)
yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/rfsw_seq.json
if {[info exists ::env(SEQ_JSON)]} { set output $::env(SEQ_JSON) }

# kit cells named in the RTL stay blackboxes
read_liberty -lib $liberty
read_slang rtl/rfsw_seq.sv --top rfsw_seq
hierarchy -check -top rfsw_seq

synth -top rfsw_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

check -assert -noinit
stat -liberty $liberty
write_json $output
