yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

read_slang rtl/dp_ctrl.sv
synth -top dp_ctrl -flatten

# power-switch, isolation and probe cells carry pins the netlist writer has no net for
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}

# flops, then logic
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
setundef -zero
opt_clean -purge

# RDY is EN, and a subcircuit can't join two ports without a device
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

stat -liberty $liberty
write_json build/dp_ctrl.json
write_verilog -noattr build/dp_ctrl.v
