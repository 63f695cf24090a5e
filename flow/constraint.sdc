# KASRO control logic constraints

# Times are in ps and loads in fF, the units of the ASAP7 libraries.
current_design kasro_ctrl

# Clocks
set clk_period    4000
set fb_clk_period 2200
set io_budget     [expr {0.3 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# fb_clk is 250 MHz in lock, but during the band search it follows the ring in any band. Band 0
# divided by 24 reaches 443 MHz at ff_cold, so the Gray counter is timed at 455 MHz.
create_clock -name fb_clk -period $fb_clk_period [get_ports fb_clk]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# Ports
set_input_delay  $io_budget -clock clk [all_inputs -no_clocks]
set_output_delay $io_budget -clock clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The Gray count crosses into clk through gray_meta and gray_sync. Only one bit moves per fb_clk
# edge, so each bit keeps a bound of one fb_clk period, which holds the skew of the bus under one
# count, and the hold check is cut. The bound is taken at the capture pins because synthesis
# merges the top Gray bit with the top binary bit.
set_max_delay $fb_clk_period -ignore_clock_latency -from [get_clocks fb_clk] \
    -to [get_pins fbcount.gray_meta*/D]
set_false_path -hold -from [get_clocks fb_clk] -to [get_pins fbcount.gray_meta*/D]

# reset_n clears fb_reset_sync at once and is released through its two stages on fb_clk, so the
# release keeps the same bound with no hold check.
set_max_delay $fb_clk_period -ignore_clock_latency -from [get_clocks clk] \
    -to [get_pins fbcount.fb_reset_sync*/RESETN]
set_false_path -hold -from [get_clocks clk] -to [get_pins fbcount.fb_reset_sync*/RESETN]
