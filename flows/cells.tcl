# Cell flow: the corners, the kit, the characteriser's thresholds and the six ring cells
#
# flows/library.tcl and flows/rings.tcl source it; it reads the netlists that signoff
# simulates and runs no simulation.

# Name the corners: process, supply (V) and temperature (C)
set corners {
    typ_1p20V_25C   {tt 1.2 25}
    slow_1p08V_125C {ss 1.08 125}
    fast_1p32V_m40C {ff 1.32 -40}
}

# Load the kit
load_kit ihp-sg13g2

# Set the thresholds
set_var delay_inp_rise 0.5
set_var delay_inp_fall 0.5
set_var delay_out_rise 0.5
set_var delay_out_fall 0.5
set_var slew_lower_rise 0.2
set_var slew_upper_rise 0.8
set_var slew_lower_fall 0.2
set_var slew_upper_fall 0.8

# Set the measurement conditions
# Pin capacitance: the source's slew into the two stages that drive the pin, 96.6 ps (the
# kit's second slew of inv_1), and 5 fF, about two inputs of inv_1, on every cell's output.
set_var capacitance_slew 0.0966
set_var capacitance_load 0.005
set_var settle_constants 10
set_var settle_share 0.01
set_var step_fraction 50

# Define the kit's grid as the template
# The main job starts every table from the shuttle's ranges instead.
define_template -type delay \
    -index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} \
    -index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} \
    delay_kit

# Define the ring cells
define_cell -input {A} -output {Y} -function {Y "!A"} -template delay_kit sg13g2_inv_1
define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template delay_kit sg13g2_nand2_2
define_cell -input {A B} -output {Y} -function {Y "!(A|B)"} -template delay_kit sg13g2_nor2_1
define_cell -input {A1 A2 B1} -output {Y} -function {Y "!((A1&A2)|B1)"} -template delay_kit sg13g2_a21oi_1
define_cell -input {A0 A1 S} -output {X} -function {X "(A0&!S)|(A1&S)"} -template delay_kit sg13g2_mux2_1
define_cell -input {A} -output {X} -function {X "A"} -template delay_kit sg13g2_buf_4

# Extract the netlists that signoff simulates
read_cells -config signoff/broscil.toml
