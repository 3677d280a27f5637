# Timing constraints of trim_seq

current_design trim_seq

set period 4.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# FINE
# A sample taken on a rising edge has FINE out 3.9 ns later at slow and keeps it until
# the next strobe, 6.3 ns after that edge. It is captured on the falling edge at 6 ns, so
# setup moves one period out from the nearest falling edge. Hold stays at the falling
# edge at 2 ns, where the next sample's FINE may change 2.3 ns after its own edge.
set fine [get_ports {fine[*]}]
set_input_delay -clock clk -max 3.9 $fine
set_input_delay -clock clk -min 2.3 $fine
set_multicycle_path -setup 2 -from $fine

# TRIM and TRIM_EN
# The tester sets TRIM and raises or drops TRIM_EN many clocks before they are used, and
# TRIM_EN is let go through its own synchroniser. They get no hold check and a bound of
# one period.
set quasi_static [get_ports {trim[*] trim_en}]
set_input_delay -clock clk 0.0 $quasi_static
set_max_delay $period -from $quasi_static
set_false_path -hold -from $quasi_static

# Outputs
# Every output changes on the falling edge and must be valid half a period later, at the
# rising edge. That leaves the DAC switches and the track_hold select the hold phase, and
# a tester samples TRIM_SO and TRIM_DONE on that rising edge.
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
