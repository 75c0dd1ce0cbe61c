# Sequencer constraints

# Clock: phi1 at 2 MHz
create_clock -name phi1 -period 500 [get_ports CK]
set_clock_uncertainty 1 [get_clocks phi1]

# Decisions: DA changes up to 20 ns after phi1 rises, DB up to 20 ns after it falls
set_input_delay -clock phi1 -max 20 [get_ports DA]
set_input_delay -clock phi1 -min 1 [get_ports DA]
set_input_delay -clock phi1 -clock_fall -max 20 [get_ports DB]
set_input_delay -clock phi1 -clock_fall -min 1 [get_ports DB]

# Tester inputs: RST_N is a slow tester signal, TEST is asynchronous
# TEST enters a two-stage synchronizer, so its path to the first stage is not timed.
set_input_delay -clock phi1 -max 50 [get_ports {TEST RST_N}]
set_input_delay -clock phi1 -min 1 [get_ports {TEST RST_N}]
set_false_path -from [get_ports TEST]

# Outputs: the DAC latches close as phi1 falls, and the tester reads its pins 3 ns before
set_output_delay -clock phi1 -clock_fall 20 [get_ports {OPEN KICK CLR TDOA TDOB TVALID}]

# Loads: the routes to the DAC latches and the output drivers
set_load 0.03 [get_ports {OPEN KICK CLR TDOA TDOB TVALID}]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {DA DB TEST RST_N}]
