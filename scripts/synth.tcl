set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {[info exists ::env(SYNTH_DIR)]} {
  set out $::env(SYNTH_DIR)
} else {
  set out build/synth
}
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/mustra_ctrl.sv
yosys hierarchy -check -top mustra_ctrl
yosys synth -top mustra_ctrl -flatten

# kit cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert

yosys tee -o $out/mustra_ctrl.stat stat -liberty $liberty
yosys write_json $out/mustra_ctrl.json
yosys write_verilog -noattr $out/mustra_ctrl.v
