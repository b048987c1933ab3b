# Reduced SPEF in OpenSTA

# Give a reduced driver its falling pi
# OpenSTA 3.1.0 keeps the pi of an *R_NET under the rising edge only and finds none for a
# falling output, which then sees no wire. The reduced SPEF's pi holds the load pins' rise
# capacitance; its companion file, written beside it, calls this procedure for each driver
# with the falling output's pi (near capacitor, resistance, far capacitor in fF and ohm)
# and each load's Elmore delay in ns, all with the load pins' fall capacitance. Source
# this file, read_spef, then the companion file. It sets max and, where OpenSTA keeps it
# apart, min, and fails if OpenSTA's commands for this are missing, if OpenSTA holds no
# rising pi for the driver, or if a load of the net has no delay.
proc broscil_set_falling_pi {driver_name model elmore} {
    foreach command {sta::find_pi_elmore sta::set_pi_model_cmd sta::set_elmore_cmd} {
        if {[info commands $command] eq ""} {
            error "broscil: OpenSTA has no $command, so a reduced net's falling edge can't be given its pi"
        }
    }
    if {[llength $model] != 3} {
        error "broscil: the falling pi of $driver_name is '$model', not a near capacitor, a resistance and a far capacitor"
    }
    lassign $model near resistance far
    set pin [get_pins $driver_name]
    set loads {}
    foreach load [get_pins -of_objects [get_nets -of_objects $pin]] {
        if {[get_full_name $load] ne $driver_name} {
            if {![dict exists $elmore [get_full_name $load]]} {
                error "broscil: the falling Elmore delays of $driver_name name no delay for [get_full_name $load]"
            }
            lappend loads $load
        }
    }
    set count 0
    set missing 0
    foreach analysis {max min} {
        set rise_pi [sta::find_pi_elmore $pin rise $analysis]
        set fall_pi [sta::find_pi_elmore $pin fall $analysis]
        puts "broscil: $driver_name $analysis rising pi {$rise_pi}, OpenSTA's falling pi {$fall_pi}"

        # Skip min where OpenSTA keeps one analysis point for both
        if {$analysis eq "min" && [llength $rise_pi] == 0} {
            continue
        }
        if {[llength $rise_pi] != 3} {
            error "broscil: OpenSTA holds no rising pi for $driver_name ($analysis): '$rise_pi'"
        }
        if {[llength $fall_pi] == 0} {
            incr missing
        }
        sta::set_pi_model_cmd $pin fall $analysis [expr {$near * 1e-15}] $resistance [expr {$far * 1e-15}]
        foreach load $loads {
            sta::set_elmore_cmd $pin $load fall $analysis [expr {[dict get $elmore [get_full_name $load]] * 1e-9}]
        }
        incr count
    }
    puts "broscil: falling pi set for $driver_name in $count analyses; OpenSTA held none in $missing"
    return $count
}
