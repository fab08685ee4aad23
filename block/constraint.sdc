current_design yoring_block

# a virtual clock, so that the chain from IN to OUT is a timed path
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports IN]
set_output_delay 0 -clock virtual [get_ports OUT]
set_input_transition 0.1 [get_ports IN]
set_load 0.005 [get_ports OUT]
