# ----------------------------------------------------------------------
# synth_ctrl.tcl  yosys synthesis of chuq_ctrl to sg13g2 cells
# ----------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/ctrl

read_liberty -lib $liberty
read_slang rtl/chuq_ctrl.sv --top chuq_ctrl
synth -top chuq_ctrl -flatten
abc -liberty $liberty
opt_clean
check -assert

tee -o $out_dir/chuq_ctrl.stat stat -liberty $liberty
write_json $out_dir/chuq_ctrl.json
write_verilog -noattr $out_dir/chuq_ctrl.v
