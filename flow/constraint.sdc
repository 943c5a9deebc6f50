# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of demkap_ctrl at 10 MHz
# ----------------------------------------------------------------------------

current_design demkap_ctrl

# clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port delays are 20% of the period at most, the share of the host's
# registers behind k_load and k_code and of the level shifters behind k and
# k_clamped. A host register on clk may change right after the edge, so the
# least input delay is 0.
set io_delay [expr {0.2 * $clk_period}]

# rst_n asserts at any time but is released in step with clk. Its input
# delays bound the recovery and removal checks on every register.
set_input_delay -max $io_delay -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]

# analog_ready comes from the filter, asynchronous to clk, and reaches only
# the first stage of a two-stage synchroniser, which takes the
# metastability. It keeps the ordinary input delay, so that its wire stays
# bounded, and no hold check, which has no meaning for an input that may
# change at any time.
set_input_delay -max $io_delay -clock clk [get_ports analog_ready]
set_input_delay -min 0.0 -clock clk [get_ports analog_ready]
set_false_path -hold -from [get_ports analog_ready]

# pd comes from the receiver in the 1.2 V domain, asynchronous to clk, and
# clears the sequence registers at once through their reset pins. Its
# release has no removal check. Each register that it releases holds its
# cleared value at its input until ready_sync rises, except the
# synchroniser's first stage. It keeps the ordinary input delay, which
# bounds its recovery check and its wire.
set_input_delay -max $io_delay -clock clk [get_ports pd]
set_input_delay -min 0.0 -clock clk [get_ports pd]
set_false_path -hold -from [get_ports pd]

# host inputs
set_input_delay -max $io_delay -clock clk [get_ports {k_load k_code[*] acquire}]
set_input_delay -min 0.0 -clock clk [get_ports {k_load k_code[*] acquire}]

# outputs to the level shifters
set_output_delay -max $io_delay -clock clk [get_ports {k[*] k_clamped}]
set_output_delay -min 0.0 -clock clk [get_ports {k[*] k_clamped}]

# port drive, and one level shifter input a port
# run_flow.py takes the load from the level shifter's gates in the netlist.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
if {![info exists ::env(OUTPUT_LOAD_PF)]} {
  error "OUTPUT_LOAD_PF is not set, run the flow by flow/run_flow.py"
}
set_load $::env(OUTPUT_LOAD_PF) [all_outputs]

# 5% derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
