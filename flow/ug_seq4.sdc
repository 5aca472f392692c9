current_design ug_seq4

set period 10.0
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk $outputs
set_load 0.0029 $outputs   ;# input of sg13g2_buf_2, largest over the corners

# ASYNCHRONOUS INPUTS
# tr and elem_en are taken in by two-stage synchronisers, so they have no timing to clk.
set_false_path -from [get_ports tr]
set_false_path -from [get_ports elem_en*]
# pd clears every register, and after its release only the first stages of the synchronisers can change before run rises two edges later.
set_false_path -from [get_ports pd]
# rst_n is the other term of the same asynchronous clear, so its release is caught by the run synchroniser alike.
set_false_path -from [get_ports rst_n]
# io_ok clears the io synchroniser and both ready registers. On its return only the synchroniser's first stage has a high input.
set_false_path -from [get_ports io_ok]
