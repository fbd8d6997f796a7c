# ============================================================================
# constraint.sdc   timing constraints of kunar_digital
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 100 ns is the 10 MHz clock, the tighter of the two rates (200 ns at 5 MHz).
set period 100.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Each comparator latches on the edge opposite to the one that captures it,
# so its decision is counted from that edge. The 5 ns covers the comparator's
# 3 ns at ss_cold, its SR latch and the wiring.
set odd_decisions  [get_ports {S1[*] S3[*] S5[*] F[*]}]
set even_decisions [get_ports {S2[*] S4[*] S6[*]}]
set_input_delay -clock clk -clock_fall -max 5.0 $odd_decisions
set_input_delay -clock clk -clock_fall -min 0.5 $odd_decisions
set_input_delay -clock clk -max 5.0 $even_decisions
set_input_delay -clock clk -min 0.5 $even_decisions

# EN and RST_N are asynchronous and RATE is a strap. A clocked 20 ns budget
# keeps their paths into the resets and the synchroniser bounded.
set controls [get_ports {EN RST_N RATE}]
set_input_delay -clock clk -max 20.0 $controls
set_input_delay -clock clk -min 0.5 $controls

# D and VALID are read on the next rising edge outside the macro
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
