# caudal_seq timing constraints

current_design caudal_seq

set clk_period 312.5
set io_budget 20.0

# two non-overlapping phases from the analog clock generator
create_clock -name phi1 -period $clk_period -waveform {0 155.25} [get_ports phi1]
create_clock -name phi2 -period $clk_period -waveform {156.25 311.5} [get_ports phi2]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# comparator latch, settled 10 ns after phi1 rises
set_input_delay -clock phi1 -max $io_budget [get_ports cmp]
set_input_delay -clock phi1 -min 0 [get_ports cmp]

# en2 is registered on phi1 and must settle before phi2 rises
set_output_delay -clock phi2 -max $io_budget [get_ports {en2[*]}]
set_output_delay -clock phi2 -min 0 [get_ports {en2[*]}]

# en1 is registered on phi2 and must settle before phi1 rises, d and done are read on phi1
set_output_delay -clock phi1 -max $io_budget [get_ports {en1[*] d[*] done}]
set_output_delay -clock phi1 -min 0 [get_ports {en1[*] d[*] done}]

# Reset and test mode are asynchronous and reach only synchroniser flops.
# They keep a loose bound of half a period, so the nets stay timed, and no hold check.
set_input_delay -clock phi1 0 [get_ports {rst_n tm[*]}]
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from [get_ports {rst_n tm[*]}]
set_false_path -hold -from [get_ports {rst_n tm[*]}]
