# Sequencer constraints

# Clocks: phi1 and phi2 at 2 MHz
create_clock -name phi1 -period 500 -waveform {0 245} [get_ports PHI1]
create_clock -name phi2 -period 500 -waveform {250 495} [get_ports PHI2]
set_clock_uncertainty 1 [get_clocks {phi1 phi2}]

# The 5 ns gaps between the phases shrink to 3 ns at the pins, so paths between them get 2 ns more.
set_clock_uncertainty -from [get_clocks phi1] -to [get_clocks phi2] 3
set_clock_uncertainty -from [get_clocks phi2] -to [get_clocks phi1] 3

# Decisions: DA changes up to 20 ns after phi1 rises, DB up to 20 ns after it falls
set_input_delay -clock phi1 -max 20 [get_ports DA]
set_input_delay -clock phi1 -min 1 [get_ports DA]
set_input_delay -clock phi1 -clock_fall -max 20 [get_ports DB]
set_input_delay -clock phi1 -clock_fall -min 1 [get_ports DB]

# Tester inputs: RST_N is a slow tester signal, TEST is asynchronous
set_input_delay -clock phi1 -max 50 [get_ports {TEST RST_N}]
set_input_delay -clock phi1 -min 1 [get_ports {TEST RST_N}]

# TEST enters a two-stage synchronizer, so its route to the first stage is timed against phi1 for
# setup only. A false path would leave that stage's input unconstrained.
set_false_path -hold -from [get_ports TEST]

# Path A's controls: settled 20 ns before phi2 rises, held until phi2 falls
# DAC A reads them through phi2, while path A integrates.
set_output_delay -clock phi2 -max 20 [get_ports {OPENA KICKA CLRA}]
set_output_delay -clock phi2 -clock_fall -min 0 -add_delay [get_ports {OPENA KICKA CLRA}]

# Path B's controls: settled 20 ns before phi1 rises, held until phi1 falls
# DAC B reads them through phi1, while path B integrates.
set_output_delay -clock phi1 -max 20 [get_ports {OPENB KICKB CLRB}]
set_output_delay -clock phi1 -clock_fall -min 0 -add_delay [get_ports {OPENB KICKB CLRB}]

# Test outputs: the tester reads its pins 3 ns before phi1 falls
set_output_delay -clock phi1 -clock_fall 20 [get_ports {TDOA TDOB TVALID}]

# Loads: the routes to the DACs and the output drivers
set_load 0.03 [get_ports {OPENA KICKA CLRA OPENB KICKB CLRB TDOA TDOB TVALID}]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {DA DB TEST RST_N}]
