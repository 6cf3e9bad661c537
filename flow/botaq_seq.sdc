# BOTAQ sequencer constraints

# Clock at 320 kHz, 16 cycles a sample
set period 3125.0
create_clock -name clk -period $period [get_ports clk]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Electrical limits of sg13g2_stdcell
set_max_fanout 8 [current_design]

# Drivers and loads
# The comparator's output latch and the reset source are taken as weak as
# sg13g2_buf_1. Each output drives the input inverter of one bottom-plate
# driver through up to about 200 um of wire along the array, estimated at 30 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]
set_load 0.030 [all_outputs]

# Comparator decision
# CMP settles within 30 ns of the rising edge that starts the evaluation, and
# the output latch holds it through the low half, so it never changes before
# that edge. The falling edge registers it half a period later.
set_input_delay -clock clk -max 30.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Reset release
# RST_N is released away from a rising edge, between a quarter and half a
# period after it. The testbench releases it in the high half and the
# whole-circuit benches at the falling edge.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.25 * $period}] [get_ports rst_n]

# Plate selects, sampling, decision outputs
# The bottom-plate drivers and the array settle during the low half that
# follows each select change, so every output must be valid within 50 ns of
# the edge that launches it, against either edge. The drivers hold no state,
# so an output only needs to change after its launching edge.
set output_budget 50.0
foreach edge {rise fall} {
  set reference [expr {$edge eq "fall" ? "-clock_fall" : ""}]
  set_output_delay -clock clk {*}$reference -add_delay \
    -max [expr {$period / 2.0 - $output_budget}] [all_outputs]
  set_output_delay -clock clk {*}$reference -add_delay -min 0.0 [all_outputs]
}
