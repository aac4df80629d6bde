current_design kinvo_digital

set period 31.25

# reference clock, gated by EN in the wrapper and again by DET_CLK_EN for the comparator
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 0.25 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]
set_clock_transition 0.15 [get_clocks clk_ref]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# neighbours inside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The registered outputs feed the comparator's latch clear, the output
# drivers and the pins of the macro. A third of the period is left to them.
set registered [get_ports {det_clk_en ready timeout}]
set_output_delay -max [expr {$period / 3}] -clock clk_ref $registered
set_output_delay -min 0 -clock clk_ref $registered

# EN clears the flops asynchronously, opens the clock gate and passes the
# run_sync chain on release. DET is resynchronised by det_sync. Neither has
# a clock relation to CLK_REF, so hold and removal from them are not timed,
# and a 5 ns bound from the port keeps the gate's enable, the synchroniser
# inputs and the EN to BIAS_EN feedthrough short.
set async [get_ports {en det}]
set_input_delay 0 -clock clk_ref $async
set_max_delay 5 -ignore_clock_latency -from $async
set_false_path -hold -from $async

# BIAS_EN and BIAS_ENB follow EN through no register. Their zero output
# delay only makes the ports endpoints of the bound above.
set_output_delay 0 -clock clk_ref [get_ports {bias_en bias_enb}]
