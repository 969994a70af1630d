current_design rx_logic

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# latch A of the comparator resolves on the rising edge
set_input_delay -clock clk -max 2.0 [get_ports data]
set_input_delay -clock clk -min 0.2 [get_ports data]

# latch B fires 1.2 ns to 2.8 ns after the falling edge, then its NAND latch follows
set_input_delay -clock clk -clock_fall -max 3.5 [get_ports above]
set_input_delay -clock clk -clock_fall -min 1.2 [get_ports above]

# the tester changes st, mon_en and rst_n mid-cycle
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports {st mon_en rst_n}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {st mon_en rst_n}]

# injector code and tester outputs
set_output_delay -clock clk -max 2.0 [get_ports {inj[*] st_done st_pass}]
set_output_delay -clock clk -min 0.0 [get_ports {inj[*] st_done st_pass}]

# en_hi gates the clock of latch B while clk is low, so it must settle before the falling edge
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports en_hi]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports en_hi]

# The trim pins are static and the unit enables only steer DC currents, so the decoder carries no timing.
set_false_path -from [get_ports {trim[*]}] -to [get_ports {u[*]}]
