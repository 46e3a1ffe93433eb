# eurypa control logic constraints

# EN, PUMP_EN and TEST are static mode pins, written by the chip's control registers and held
# for as long as a mode lasts. The virtual clock stands for that register clock. The only real
# requirement is that the outputs settle inside the 500 ns mode-recovery budget, so a 20 ns period
# is still far tighter than needed.
current_design eurypa_ctrl

set clk_period 20.0
create_clock -name mode_clock -period $clk_period

# registers outside take 40% of the period on each side
set_input_delay [expr 0.4 * $clk_period] -clock mode_clock [all_inputs]
set_output_delay [expr 0.4 * $clk_period] -clock mode_clock [all_outputs]

# drive and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [get_ports BIAS_EN]
set_load 0.050 [get_ports PUMP_OFF]
set_load 0.010 [get_ports DET_OFF]
