current_design hipxo_qual

set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports released]

# en and rst_n come from the analog control, unrelated to clk. en enters through two flops, and
# the release of rst_n changes no register but the first of them, so both are bounded to one
# period for setup and recovery and get no hold or removal check.
set asynchronous [get_ports {en rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# released drives the gate latch of a clock gate on the same clk. Half a period is left for the
# latch's setup, and the output must hold 0.2 ns past the clock edge at the pin, for the latch's
# hold and the later arrival of clk at it.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [get_ports released]
set_output_delay -min -0.2 -clock clk [get_ports released]
