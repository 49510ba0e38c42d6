# flowcal_logic constraints

current_design flowcal_logic

# Clock at the fast speed
set clk_period 50
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.2 [get_ports clk]

# Derate every delay by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Bound the control word
# phase_gen takes the word through a latch that closes at the falling edge. The late_word
# row holds the residue within 50 uV with the word 10 ns into phase 1, and no later word
# was run, so the word must be there 10 ns after the clk pin's rising edge, tree included.
set_output_delay -max [expr {$clk_period - 10}] -clock clk [get_ports {word[*]}]
set_output_delay -min 0 -clock clk [get_ports {word[*]}]

# Bound the comparator decisions
# hi and lo follow the strobe 0.5 ns after the rising edge through the comparator and its
# output latch, a few ns in all; 10 ns doubles that and leaves 15 ns before the falling edge
# that reads them.
set_input_delay -max 10 -clock clk [get_ports {hi lo}]
set_input_delay -min 0.5 -clock clk [get_ports {hi lo}]

# Bound the results
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {dout[*] dvalid cal_done}]
set_output_delay -min 0 -clock clk [get_ports {dout[*] dvalid cal_done}]

# Bound the asynchronous inputs
# pd and rst_n set the sleep flag at once and only its two-stage release is clocked.
# rst_n also releases every other register, and those hold their reset values until
# that flag clears. speed and cal enter two-stage synchronisers. A bound of a fifth of
# the period keeps each synchroniser within its two cycles; hold has no meaning here.
set_input_delay 0 -clock clk [get_ports {rst_n pd speed cal}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n pd speed cal}] -to [all_registers]
set_false_path -hold -from [get_ports {rst_n pd speed cal}]

# Let pd clear the word without a clock
# The sleep flag's set forces the word idle as pd rises, and the analog side is then
# powered down, so that path has no clock to meet.
set_false_path -from [get_ports {rst_n pd}] -to [get_ports {word[*]}]
