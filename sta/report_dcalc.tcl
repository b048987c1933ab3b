# OpenSTA delay calculation of one driver

# Read the library, the netlist and the parasitics
# ::broscil::sta_dcalc sets liberty_file, verilog_file, spef_file, design_name, driver_pin,
# related_pin, load_pin, input_slew, reduced and falling_file first.
read_liberty $liberty_file
read_verilog $verilog_file
link_design $design_name
# Read the parasitics
# A reduced SPEF comes with its companion file, which gives the falling edge its pi.
if {$reduced} {
    source [file join [file dirname [info script]] reduced_spef.tcl]
    broscil_read_reduced_spef $spef_file $falling_file
} else {
    read_spef $spef_file
}
set_delay_calculator dmp_ceff_elmore
set_input_transition $input_slew [get_ports in]

# Report the driver's arcs
report_dcalc -from $related_pin -to $driver_pin -digits 6

# Report the paths to the load pin, one for each edge
report_checks -rise_through $load_pin -unconstrained -fields {input_pins slew} -digits 6
report_checks -fall_through $load_pin -unconstrained -fields {input_pins slew} -digits 6
