# Reduced SPEF in OpenSTA

# Copy each reduced driver's pi to the falling edge
# OpenSTA 3.1.0 keeps the pi of an *R_NET under the rising edge only and finds none for a
# falling output, which then sees no wire. Source this file after read_spef and call the
# procedure with the driver pins of the reduced nets; it copies OpenSTA's own reading of
# the rising pi and Elmore delays, for max and, where OpenSTA keeps it apart, for min, and
# fails if OpenSTA's commands for this are missing or answer otherwise than expected.
proc broscil_copy_rising_pi {driver_pins} {
    foreach command {sta::find_pi_elmore sta::set_pi_model_cmd sta::find_elmore sta::set_elmore_cmd} {
        if {[info commands $command] eq ""} {
            error "broscil: OpenSTA has no $command, so a reduced net's falling edge can't be given its pi"
        }
    }
    set copied 0
    foreach name $driver_pins {
        set pin [get_pins $name]
        foreach analysis {max min} {
            set rise_pi [sta::find_pi_elmore $pin rise $analysis]
            set fall_pi [sta::find_pi_elmore $pin fall $analysis]
            puts "broscil: $name $analysis rising pi {$rise_pi} falling pi {$fall_pi}"
            # Skip min where OpenSTA keeps one analysis point for both
            if {$analysis eq "min" && [llength $rise_pi] == 0 && [llength $fall_pi] == 0} {
                continue
            }
            if {[llength $rise_pi] != 3} {
                error "broscil: OpenSTA holds no rising pi for $name ($analysis): '$rise_pi'"
            }
            if {[llength $fall_pi] == 3} {
                continue
            }
            if {[llength $fall_pi] != 0} {
                error "broscil: OpenSTA's falling pi for $name ($analysis) is '$fall_pi'"
            }
            sta::set_pi_model_cmd $pin fall $analysis {*}$rise_pi
            foreach load [get_pins -of_objects [get_nets -of_objects $pin]] {
                if {[get_full_name $load] ne $name} {
                    sta::set_elmore_cmd $pin $load fall $analysis [sta::find_elmore $pin $load rise $analysis]
                }
            }
            incr copied
        }
    }
    puts "broscil: falling pi copied from the rising pi for $copied drivers and analyses"
    return $copied
}
