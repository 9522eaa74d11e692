current_design dp_ctrl

set period 3.33
create_clock -name clk -period $period [get_ports CLK]
set_input_transition 0.15 [get_ports CLK]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {PD PH[*]}]
set_load 0.015 [get_ports EN]
set_load 0.01 [get_ports RDY]
set_load 0.02 [get_ports {SI MI[*] SQ MQ[*]}]

# asynchronous inputs
# PD and PH come from the host, unrelated to CLK_INT. PD only resets the synchroniser and PH is taken only when two
# successive samples agree, so neither needs a setup or hold check. Each keeps a bound of one period, so the bits of
# a new code reach their flops within one period of each other and two samples never agree on a mixed code.
set_input_delay -clock clk 0 [get_ports {PD PH[*]}]
set_max_delay $period -ignore_clock_latency -from [get_ports {PD PH[*]}]
set_false_path -hold -from [get_ports {PD PH[*]}]

# EN to the limiter
# EN leaves the count's rising-edge flop. The limiter holds it in a latch that is open while the output NAND's clock
# is low, so the NAND opens only in a low phase; EN must pass that latch before the next CLK_INT rise, or the first
# released pulse is cut. The budget is taken against that rise, less the latch's delay from EN to its output (0.30 ns
# at most on the schematic at ss, -20 C, 1.62 V) and the lead of the NAND's clock. The NAND and its latch are clocked
# from the restoring inverter's output, which leads CLK_INT at this port by the limiter's two-inverter clock buffer
# (0.16 ns on the schematic at ss, -20 C, 1.62 V into one clock buffer's input). The latch closes at that lead, before
# EN can move after the same rise, so the hold bound is the rise itself.
set latch_delay 0.30
set clock_lead 0.16
set_output_delay -clock clk -max [expr {$latch_delay + $clock_lead}] [get_ports EN]
set_output_delay -clock clk -min 0 [get_ports EN]

# weights and RDY
# The array has no sampling edge, and two loads are at least two falling edges apart, so a code that lands at the
# decoders within one period of its loading edge never mixes with the next. RDY is read by the host in its own time
# and gets the same bound.
set_output_delay -clock clk -clock_fall -max 0 [get_ports {SI MI[*] SQ MQ[*] RDY}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {SI MI[*] SQ MQ[*] RDY}]
