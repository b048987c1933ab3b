# OpenSTA delay calculation of one driver

# Read the library, the netlist and the parasitics
# ::broscil::sta_dcalc sets liberty_file, verilog_file, spef_file, design_name, driver_pin,
# related_pin, input_slew and reduced first.
read_liberty $liberty_file
read_verilog $verilog_file
link_design $design_name
read_spef $spef_file
set_delay_calculator dmp_ceff_elmore
set_input_transition $input_slew [get_ports in]

# Copy a reduced net's pi to the falling edge
# OpenSTA keeps the pi of an *R_NET under the rising edge only and finds none for a falling
# output, which then sees no wire; the copy is OpenSTA's own reading of the file.
if {$reduced} {
    set pin [get_pins $driver_pin]
    set rise_pi [sta::find_pi_elmore $pin rise max]
    set fall_pi [sta::find_pi_elmore $pin fall max]
    puts "broscil: rising pi {$rise_pi} falling pi {$fall_pi}"
    if {[llength $rise_pi] == 3 && [llength $fall_pi] == 0} {
        sta::set_pi_model_cmd $pin fall max {*}$rise_pi
        foreach load [get_pins -of_objects [get_nets -of_objects $pin]] {
            if {[get_full_name $load] ne $driver_pin} {
                sta::set_elmore_cmd $pin $load fall max [sta::find_elmore $pin $load rise max]
            }
        }
        puts "broscil: falling pi copied from the rising pi"
    }
}

# Report the driver's arcs
report_dcalc -from $related_pin -to $driver_pin -digits 6
