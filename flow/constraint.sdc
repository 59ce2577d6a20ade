# ------------------------------------------------------------------
# constraint.sdc -- vigla_ctrl at 32 MHz with a 5% derate
# ------------------------------------------------------------------

current_design vigla_ctrl

set clk_period 31.25

# ---------------------------------------------------------------- clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.30 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
# Every input arrives through an sg13g2_buf_1 receiver, and every output
# drives a buffer or inverter toward the core or the pins over about 40 fF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# cmp is the comparator's latched decision. It follows the rising edge
# of strobe and is sampled at the next clock edge.
set_input_delay  10.0 -clock clk [get_ports cmp]
set_output_delay  6.0 -clock clk [all_outputs]

# ---------------------------------------------------------------- asynchronous inputs
# en is resynchronised by en_meta and en_sync, and also opens the clock
# gate directly.
set_input_delay 0 -clock clk [get_ports {en por_n}]
set_false_path -from [get_ports en]

# por_n is released without a synchroniser. Released next to an edge, it
# is still safe because in reset state every flop except en_meta loads
# its own reset value at the first edge.
set_false_path -from [get_ports por_n]
