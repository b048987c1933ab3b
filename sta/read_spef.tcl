# OpenSTA read check of a SPEF

# Read the library and the netlist
# ::broscil::spef::sta_check sets liberty_file, verilog_file, spef_file, falling_file and
# design_name first.
read_liberty $liberty_file
read_verilog $verilog_file
link_design $design_name

# Read the parasitics
# ::broscil::spef::sta_check sets falling_file for a reduced SPEF, whose companion file
# gives the falling edge its pi, and leaves it empty for a full one.
if {$falling_file ne ""} {
    source [file join [file dirname [info script]] reduced_spef.tcl]
    broscil_read_reduced_spef $spef_file $falling_file
} else {
    read_spef $spef_file
}
set_delay_calculator dmp_ceff_elmore

# Report the path
# With no clock and no constraint, the one path is unconstrained.
report_checks -unconstrained -fields {slew cap input_pins} -digits 4

# Report each net
foreach net [get_nets *] {
    report_net -digits 4 [get_full_name $net]
}

# Count the drivers that the SPEF leaves unannotated
# report_checks says nothing of them, so the check reads these counts.
report_parasitic_annotation -report_unannotated
