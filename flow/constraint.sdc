# Megdel control logic constraints

set clk_period 8.0

# clocks
# clk_ctl is f_ref / 2. It runs at 37.5 to 75 MHz in range, and it is timed at 125 MHz because
# a reference above range drives it that fast and the logic must still flag range_err.
create_clock -name clk_ctl -period $clk_period [get_ports clk_ctl]

# host_clk is any SoC clock, asynchronous to clk_ctl, and is given the same period.
create_clock -name host_clk -period $clk_period [get_ports host_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# clk_ctl comes from a TSPC divider. The same cell dividing the faster output clock reaches
# 52.9 % duty (cells bench, div2_duty_max_pct at sf_hot, commit 6b65822), so the half-cycle
# paths lose 0.23 ns to a short phase on top of the 0.2 ns of setup uncertainty.
set_clock_uncertainty -setup 0.43 -rise_from [get_clocks clk_ctl] -fall_to [get_clocks clk_ctl]
set_clock_uncertainty -setup 0.43 -fall_from [get_clocks clk_ctl] -rise_to [get_clocks clk_ctl]

# derates on cells and nets
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# samplers
# su, sd, shl and shs leave tsamp 0.16 to 0.43 ns after clk_ctl rises (tsamp_clk_q_min_ps and
# tsamp_clk_q_max_ps of the cells bench, commit 6b65822 at the five corners and commit 2f13e25 at
# the crossings). The logic takes them on the falling edge, so setup is checked half a period on.
set samplers [get_ports {su sd shl shs}]
set_input_delay -clock clk_ctl -max 0.43 $samplers
set_input_delay -clock clk_ctl -min 0.16 $samplers

# codes to the analog blocks
# They settle within a quarter of the period, half a reference cycle, so the pump and the line
# take up new codes in the reference cycle in which they change.
set codes [get_ports {preset[*] gear[*] band[*] icp[*] div[*] lock lol range_err}]
set_output_delay -clock clk_ctl -max [expr {0.75 * $clk_period}] $codes
set_output_delay -clock clk_ctl -min 0.0 $codes

# register port
set host_inputs [get_ports {host_we host_addr[*] host_wdata[*]}]
set_input_delay -clock host_clk -max [expr {0.25 * $clk_period}] $host_inputs
set_input_delay -clock host_clk -min 0.0 $host_inputs
set_output_delay -clock host_clk -max [expr {0.25 * $clk_period}] [get_ports {host_rdata[*]}]
set_output_delay -clock host_clk -min 0.0 [get_ports {host_rdata[*]}]

# asynchronous resets
# rst_n and lost assert at once and are released through reset synchronisers, and lost also
# reaches a two-flop synchroniser on host_clk. Bound them to one period, with no hold check.
set_max_delay $clk_period -from [get_ports {rst_n lost}]
set_false_path -hold -from [get_ports {rst_n lost}]

# clock crossings
# Every path between the two clocks ends on a two-flop synchroniser or on a register that
# loads a bus held still for two receiving cycles. A one-period bound stands in for clock
# groups so that the crossing wires stay short.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks host_clk] -to [get_clocks clk_ctl]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk_ctl] -to [get_clocks host_clk]
set_false_path -hold -from [get_clocks host_clk] -to [get_clocks clk_ctl]
set_false_path -hold -from [get_clocks clk_ctl] -to [get_clocks host_clk]
