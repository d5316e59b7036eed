# Clock source control logic constraints

# Port budgets count from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

# Create the clocks
# The divided ring clock is bounded by ratio 8 of a 1.2 GHz ring, above the top band's 1144 MHz
create_clock -name clk -period 20 [get_ports clk]
create_clock -name div_clk -period 6.6 [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Apply the on-chip variation derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Group the ports
set bus_inputs [get_ports {cfg_addr[*] cfg_wdata[*] cfg_write}]
set async_inputs [get_ports {rst_n seen quad inwin}]
set bus_outputs [get_ports {cfg_rdata[*]}]
set core_outputs [get_ports {bias_en ring_en div_en ratio12 band[*] gain[*] fcode[*] preset fll_en
                             sspd_en nudge c1_hold pfd_clear locked}]
set outside [at_mean_arrival clk]

# Budget the register bus
# The bus master sits on the test chip's top level, clocked by the same reference: 8 ns of its
# clock to output and wire each way, 1 ns at least
set_input_delay {*}$outside -max 8 $bus_inputs
set_input_delay {*}$outside -min 1 $bus_inputs
set_output_delay {*}$outside -max 8 $bus_outputs
set_output_delay {*}$outside -min 0 $bus_outputs

# Budget the controls into the core
# The core takes them at its next reference edge through its own gates: 6 ns of wire and set-up
set_output_delay {*}$outside -max 6 $core_outputs
set_output_delay {*}$outside -min 0 $core_outputs

# Bound the asynchronous inputs
# The reset and the core's seen, quad and inwin change at any time and reach only
# synchroniser stages, so their delay is bounded at a quarter of the period with no hold check
set_input_delay {*}$outside 0 $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Bound the crossings between the clocks
# The Gray count into its synchroniser and the reset release into the counter are bounded at
# one divided period, so that no two Gray bits arrive an edge apart; hold is not checked
set_max_delay 6.6 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]
set_max_delay 6.6 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div_clk]
