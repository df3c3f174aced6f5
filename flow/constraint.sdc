current_design lna_wake

set clk_period 31.25
set io_fraction 0.2

create_clock -name CLK -period $clk_period [get_ports CLK]

# EN and RST_N are asynchronous, and only the synchroniser's first flop can change on their
# release. They keep the usual input delay against CLK rather than a false path, so that the
# recovery and removal checks on every RESET_B pin stay timed.
set inputs [list [get_ports EN] [get_ports RST_N]]
set_input_delay [expr {$clk_period * $io_fraction}] -clock CLK $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock CLK [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
