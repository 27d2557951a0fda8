yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [lindex $::argv 0]

read_liberty -lib $liberty
read_slang rtl/bod_debounce.sv
hierarchy -check -top bod_debounce
synth -top bod_debounce -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
check -assert

write_verilog -noattr $out/bod_debounce.v
write_json $out/bod_debounce.json
