# OpenSTA read check of a SPEF

# Read the library and the netlist
# ::broscil::spef::sta_check sets liberty_file, verilog_file, spef_file and design_name first.
read_liberty $liberty_file
read_verilog $verilog_file
link_design $design_name

# Read the parasitics
read_spef $spef_file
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
