# ----------------------------------------------------------------------
# routed_ctrl.tcl  routed chuq_ctrl netlist to yosys JSON
# ----------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir [expr {[info exists ::env(CTRL_DIR)] ? $::env(CTRL_DIR) : "build/ctrl"}]
set routed  $out_dir/flow/results/ihp-sg13g2/chuq_ctrl/base/6_final.v

read_liberty -lib $liberty
read_verilog $routed
hierarchy -check -top chuq_ctrl
check -assert

tee -o $out_dir/chuq_ctrl.stat stat -liberty $liberty
write_json $out_dir/chuq_ctrl.json
