# Reduced SPEF in OpenSTA

# Check that OpenSTA has the commands this file needs
proc broscil_require_pi_commands {} {
    foreach command {sta::find_pi_elmore sta::set_pi_model_cmd sta::find_elmore sta::set_elmore_cmd} {
        if {[info commands $command] eq ""} {
            error "broscil: OpenSTA has no $command, so a reduced net's falling edge can't be given its pi"
        }
    }
}

# Give a reduced driver its falling pi
# OpenSTA 3.1.0 keeps the pi of an *R_NET under the rising edge and the max analysis only,
# and finds none for a falling output or for min, which then see no wire. The reduced
# SPEF's pi holds the load pins' rise capacitance; its companion file, written beside it,
# calls this procedure for each driver with the falling output's pi (near capacitor,
# resistance, far capacitor in fF and ohm) and each load's Elmore delay in ns, all with the
# load pins' fall capacitance. It sets the falling edge for max and min, and the rising
# edge for min from OpenSTA's max where min holds none. It fails if OpenSTA's commands are
# missing, the driver is not a pin, OpenSTA holds no rising pi for it, or the delays name
# a load the net lacks or miss one it has.
proc broscil_set_falling_pi {driver_name model elmore} {
    broscil_require_pi_commands
    if {[llength $model] != 3} {
        error "broscil: the falling pi of $driver_name is '$model', not a near capacitor, a resistance and a far capacitor"
    }
    lassign $model near resistance far
    set pin [get_pins -quiet $driver_name]
    if {[llength $pin] != 1} {
        error "broscil: the falling pi names $driver_name, which is not one pin of the design"
    }

    # Match the delays to the net's loads
    set loads {}
    foreach load [get_pins -of_objects [get_nets -of_objects $pin]] {
        if {[get_full_name $load] ne $driver_name} {
            lappend loads $load
        }
    }
    set names [lmap load $loads {get_full_name $load}]
    foreach name $names {
        if {![dict exists $elmore $name]} {
            error "broscil: the falling Elmore delays of $driver_name name no delay for $name"
        }
    }
    foreach name [dict keys $elmore] {
        if {$name ni $names} {
            error "broscil: the falling Elmore delays of $driver_name name $name, which is not a load of its net"
        }
    }

    # Set both analyses
    set missing 0
    set rise_max [sta::find_pi_elmore $pin rise max]
    if {[llength $rise_max] != 3} {
        error "broscil: OpenSTA holds no rising pi for $driver_name (max): '$rise_max'"
    }
    foreach analysis {max min} {
        set rise_pi [sta::find_pi_elmore $pin rise $analysis]
        set fall_pi [sta::find_pi_elmore $pin fall $analysis]
        puts "broscil: $driver_name $analysis rising pi {$rise_pi}, OpenSTA's falling pi {$fall_pi}"
        if {[llength $rise_pi] == 0} {
            sta::set_pi_model_cmd $pin rise $analysis {*}$rise_max
            foreach load $loads {
                sta::set_elmore_cmd $pin $load rise $analysis [sta::find_elmore $pin $load rise max]
            }
        }
        if {[llength $fall_pi] == 0} {
            incr missing
        }
        sta::set_pi_model_cmd $pin fall $analysis [expr {$near * 1e-15}] $resistance [expr {$far * 1e-15}]
        foreach load $loads {
            sta::set_elmore_cmd $pin $load fall $analysis [expr {[dict get $elmore [get_full_name $load]] * 1e-9}]
        }
    }
    puts "broscil: falling pi set for $driver_name in 2 analyses; OpenSTA held none in $missing"
    return 2
}

# Read a reduced SPEF with its companion file
# Every driver that OpenSTA gives a rising pi must end with a pi on both edges in both
# analyses, so a companion file that misses a net fails here.
proc broscil_read_reduced_spef {spef_file falling_file} {
    broscil_require_pi_commands
    read_spef $spef_file
    if {![file readable $falling_file]} {
        error "broscil: the reduced SPEF $spef_file has no companion file $falling_file"
    }
    source $falling_file
    set checked 0
    foreach net [get_nets *] {
        foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
            if {[llength [sta::find_pi_elmore $pin rise max]] != 3} {
                continue
            }
            foreach edge {rise fall} {
                foreach analysis {max min} {
                    if {[llength [sta::find_pi_elmore $pin $edge $analysis]] != 3} {
                        error "broscil: [get_full_name $pin] has no $edge pi for $analysis after $falling_file"
                    }
                }
            }
            incr checked
        }
    }
    puts "broscil: $checked reduced drivers hold a pi on both edges in both analyses"
    return $checked
}
