# sclk, 20 MHz at most
create_clock -name sclk -period 50 -waveform {0 25} [get_ports sclk]

# csn clocks the trim register and clears the counter and sdo while high.
# Its high time is put inside the low time of sclk, 5 ns from either sclk edge, because sclk stops while csn is high
# and every sclk edge that STA places inside that time would make a check that the host never allows.
create_clock -name csn -period 50 -waveform {30 45} [get_ports csn]

# host data, 5 ns setup and hold at the rising sclk edge, and sdo read 10 ns before it
set_input_delay -clock sclk -max 45 [get_ports sdi]
set_input_delay -clock sclk -min 5 [get_ports sdi]
set_output_delay -clock sclk -max 10 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# rst_n changes only while csn is high, 5 ns or more from either csn edge
set_input_delay -clock csn -max 10 [get_ports rst_n]
set_input_delay -clock csn -min 5 [get_ports rst_n]

# drive and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [get_ports sdo]
set_load 0.02 [get_ports trim*]

# 5 % derate, seen by the flow's repairs as well
set_timing_derate -early 0.95
set_timing_derate -late 1.05
