# Quick synthesis of the test controller
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Map to sky130_fd_sc_hd
read_slang rtl/lonchop_tctl.sv
synth -top lonchop_tctl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib

# Write the gate netlist
file mkdir build/flow
write_verilog -noattr -noexpr build/flow/lonchop_tctl_synth.v
