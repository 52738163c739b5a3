yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv --top sar_ctrl
hierarchy -top sar_ctrl
synth -top sar_ctrl -flatten
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
opt_clean -purge

# Constants become tie cells, which the SPICE view needs as real drivers.
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO -singleton
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr $out/sar_ctrl_syn.v
