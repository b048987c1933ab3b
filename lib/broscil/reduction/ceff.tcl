# Effective capacitance of a pi model for each driver edge

namespace eval ::broscil::reduce {}

# Read a driver's tables and thresholds from a Liberty
# Returns the delay and transition tables of one output edge, with index_1 the input slew
# in ns and index_2 the load in pF, and the edge's thresholds.
proc ::broscil::reduce::driver {library cell output related edge} {
    set result [::broscil::libread::thresholds $library $edge]
    foreach {name table} [list delay cell_$edge transition ${edge}_transition] {
        dict set result $name [::broscil::libread::table $library $cell $output $related $table]
    }
    return $result
}

# Read a Liberty table at a slew and load
# A read outside the table is an error (design review DR-2).
proc ::broscil::reduce::read_table {table slew load name} {
    set name "$name at [format %.6g $slew] ns and [format %.6g $load] pF"
    return [::broscil::table::lookup [dict get $table index_1] [dict get $table index_2] \
        [dict get $table rows] $slew $load $name]
}

# Return the next Ceff of the ramp driver (Qian, Pullela and Pillage)
# The driver is a voltage ramp whose lower-to-upper time is the table's transition at this
# Ceff; up to the output threshold a capacitor of the result takes the same charge from it
# as the pi. Capacitance in fF, resistance in ohm, times in ns.
proc ::broscil::reduce::ramp_step {model driver slew ceff name} {
    set transition [read_table [dict get $driver transition] $slew [expr {$ceff * 1e-3}] "$name transition"]
    set near [dict get $model near]
    set far [dict get $model far]
    set ramp [expr {$transition * [dict get $driver derate] / ([dict get $driver upper] - [dict get $driver lower])}]
    set elapsed [expr {[dict get $driver threshold] * $ramp}]
    set tau [expr {[dict get $model resistance] * $far * 1e-6}]
    if {$tau <= 0.0 || $far <= 0.0} {
        return [expr {$near + $far}]
    }
    set x [expr {$elapsed / $tau}]

    # Take the series for a small x, where 1 - exp(-x) loses its digits
    if {$x < 1e-4} {
        set share [expr {$x / 2.0 - $x * $x / 6.0}]
    } else {
        set share [expr {1.0 - (1.0 - exp(-$x)) / $x}]
    }
    return [expr {$near + $far * $share}]
}

# Return the next Ceff of the Thevenin driver (Dartu, Menezes and Pileggi)
# The driver is a ramp from t0 lasting dt behind a resistance Rd. Rd is ln(1/(1-vth)) times
# the table delay's slope with load between 0.75 and 0.825 of the total C, as OpenSTA takes
# it; t0 and dt make the driver into this Ceff cross the threshold and the lower slew
# level at the table's times. Over the table's full ramp time (at most 1.4 dt) from t0, a
# capacitor of the result then draws the same charge from the unsaturated ramp as the pi.
proc ::broscil::reduce::thevenin_step {model driver slew ceff name} {
    set near [dict get $model near]
    set far [dict get $model far]
    set total [expr {$near + $far}]
    set threshold [dict get $driver threshold]
    set lower [dict get $driver lower]
    set upper [dict get $driver upper]

    # Read the table at this Ceff
    set load [expr {$ceff * 1e-3}]
    set delay [read_table [dict get $driver delay] $slew $load "$name delay"]
    set transition [expr {[read_table [dict get $driver transition] $slew $load "$name transition"] * [dict get $driver derate]}]
    set resistance [thevenin_resistance $driver $slew $total $name]

    # Fit the ramp to the table at this Ceff
    set tau [expr {$resistance * $ceff * 1e-6}]
    set gap [expr {$transition * ($threshold - $lower) / ($upper - $lower)}]
    lassign [fit_ramp $delay $gap $tau $threshold $lower $name] t0 dt

    # Match the charge over the full ramp time
    set time [expr {min($transition / ($upper - $lower), 1.4 * $dt)}]
    lassign [pi_ramp $resistance $model $time] near_voltage far_voltage
    set charge [expr {($near * $near_voltage + $far * $far_voltage) / $dt}]
    set voltage [expr {[capacitor_ramp $time $tau] / $dt}]
    return [expr {$charge / $voltage}]
}

# Return the driver's Thevenin resistance in ohm
# ln(1/(1-vth)) times the delay's slope with load between 0.75 and 0.825 of the total C.
proc ::broscil::reduce::thevenin_resistance {driver slew total name} {
    set low [expr {0.75e-3 * $total}]
    set high [expr {1.1 * $low}]
    set slope [expr {([read_table [dict get $driver delay] $slew $high "$name delay"] \
        - [read_table [dict get $driver delay] $slew $low "$name delay"]) / ($high - $low)}]
    set resistance [expr {-log(1.0 - [dict get $driver threshold]) * $slope * 1e3}]
    if {!($resistance > 0)} {
        ::broscil::fail "net $name: the driver's delay does not grow with load, so it has no Thevenin resistance" REDUCE
    }
    return $resistance
}

# Return a unit ramp's response through a resistance into a capacitor
# The integral of 1 - exp(-t/tau) from 0 to t.
proc ::broscil::reduce::capacitor_ramp {time tau} {
    if {$time <= 0} {
        return 0.0
    }
    return [expr {$time - $tau * (1.0 - exp(-$time / $tau))}]
}

# Fit a ramp behind a resistance to a threshold time and a lower level
# Returns t0 and dt, by bisection: for each dt the ramp's start puts the threshold at the
# delay, and dt grows until the lower level falls the gap earlier. Fails when no ramp can
# make so short a gap behind this resistance.
proc ::broscil::reduce::fit_ramp {delay gap tau threshold lower name} {
    set response [list apply {{time dt tau} {
        expr {([::broscil::reduce::capacitor_ramp $time $tau] - [::broscil::reduce::capacitor_ramp [expr {$time - $dt}] $tau]) / $dt}
    }}]
    set short [expr {1e-6 * ($gap + $tau)}]
    set long [expr {100.0 * ($gap + $tau)}]
    foreach bound [list $short $long] {
        set rise [crossing $response $bound $tau $threshold]
        lappend levels [{*}$response [expr {$rise - $gap}] $bound $tau]
    }
    lassign $levels level_short level_long
    if {$level_short > $lower || $level_long < $lower} {
        ::broscil::fail "net $name: no ramp behind [format %.4g [expr {$tau * 1e6}]] ohm fF meets the table's [format %.4g $gap] ns from the lower slew level to the threshold" REDUCE
    }
    for {set count 0} {$count < 60} {incr count} {
        set dt [expr {($short + $long) / 2.0}]
        set rise [crossing $response $dt $tau $threshold]
        if {[{*}$response [expr {$rise - $gap}] $dt $tau] < $lower} {
            set short $dt
        } else {
            set long $dt
        }
    }
    set dt [expr {($short + $long) / 2.0}]
    return [list [expr {$delay - [crossing $response $dt $tau $threshold]}] $dt]
}

# Find when a ramp's response from time 0 crosses a level
proc ::broscil::reduce::crossing {response dt tau level} {
    set early 0.0
    set late [expr {$dt + 50.0 * $tau}]
    for {set count 0} {$count < 60} {incr count} {
        set time [expr {($early + $late) / 2.0}]
        if {[{*}$response $time $dt $tau] < $level} {
            set early $time
        } else {
            set late $time
        }
    }
    return [expr {($early + $late) / 2.0}]
}

# Return the pi's capacitor voltages under a unit ramp behind a resistance
# Solves the two-capacitor network by its eigenvalues; each mode adds
# (exp(lambda t) - 1 - lambda t) / lambda^2 of the input. A zero near capacitor is taken
# as a millionth of the total, which leaves the result unchanged but the network solvable.
proc ::broscil::reduce::pi_ramp {driver_resistance model time} {
    set near [expr {max([dict get $model near], 1e-6 * ([dict get $model near] + [dict get $model far]))}]
    set far [dict get $model far]
    set resistance [dict get $model resistance]

    # Build the state matrix in 1/ns
    set a11 [expr {-1e6 / ($driver_resistance * $near) - 1e6 / ($resistance * $near)}]
    set a12 [expr {1e6 / ($resistance * $near)}]
    set a21 [expr {1e6 / ($resistance * $far)}]
    set a22 [expr {-1e6 / ($resistance * $far)}]
    set input [expr {1e6 / ($driver_resistance * $near)}]

    # Take the eigenvalues, the larger in size first
    # The smaller comes from the determinant, which keeps its digits when the two differ widely.
    set trace [expr {$a11 + $a22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    set root [expr {sqrt(max($trace * $trace - 4.0 * $determinant, 0.0))}]
    set fast [expr {($trace - $root) / 2.0}]
    set slow [expr {$determinant / $fast}]

    # Project the input onto the eigenvectors
    set vectors [lmap lambda [list $fast $slow] {list $a12 [expr {$lambda - $a11}]}]
    lassign [lindex $vectors 0] v11 v21
    lassign [lindex $vectors 1] v12 v22
    set determinant [expr {$v11 * $v22 - $v12 * $v21}]
    set weight_fast [expr {$v22 * $input / $determinant}]
    set weight_slow [expr {-$v21 * $input / $determinant}]

    # Sum the modes
    set terms {}
    foreach lambda [list $fast $slow] {
        set z [expr {$lambda * $time}]
        if {abs($z) < 1e-4} {
            lappend terms [expr {$time * $time / 2.0 + $lambda * $time * $time * $time / 6.0}]
        } else {
            lappend terms [expr {(exp($z) - 1.0 - $z) / ($lambda * $lambda)}]
        }
    }
    lassign $terms term_fast term_slow
    return [list [expr {$v11 * $term_fast * $weight_fast + $v12 * $term_slow * $weight_slow}] \
        [expr {$v21 * $term_fast * $weight_fast + $v22 * $term_slow * $weight_slow}]]
}

# Iterate the effective capacitance of one driver edge
# Starts at the total C, or at the table's last load where the total lies past it, and
# takes each next Ceff from the method's step, Thevenin (the default) or ramp; stops when
# Ceff moves by less than the tolerance and fails after the step limit. A lumped net's
# Ceff is its total C. Returns Ceff in fF, the steps, and the table's delay and transition
# at Ceff in ns.
proc ::broscil::reduce::ceff {name model driver slew {method thevenin}} {
    variable ceff_tolerance
    variable ceff_steps
    set total [expr {[dict get $model near] + [dict get $model far]}]
    if {!($total > 0)} {
        ::broscil::fail "net $name: the driver sees no capacitance, so no Ceff can be read from its tables" REDUCE
    }

    # Take a lumped net's total C
    if {[dict get $model lumped] || [dict get $model far] <= 0} {
        return [ceff_result $name $driver $slew $total 1]
    }

    # Start at the total C, or at the last load index below it
    # The start is a guess, not a load the net puts on the driver; the reads that follow are.
    set last [expr {1e3 * [lindex [dict get $driver transition index_2] end]}]
    set ceff [expr {min($total, $last)}]
    for {set step 1} {$step <= $ceff_steps} {incr step} {
        set next [${method}_step $model $driver $slew $ceff $name]
        set moved [expr {abs($next - $ceff) / $ceff}]
        set ceff $next
        if {$moved < $ceff_tolerance} {
            return [ceff_result $name $driver $slew $ceff $step]
        }
    }
    ::broscil::fail "net $name: Ceff still moved [format %.3g [expr {100.0 * $moved}]] % at step $ceff_steps" REDUCE
}

# Return a settled Ceff with the table's delay and transition there
proc ::broscil::reduce::ceff_result {name driver slew ceff steps} {
    set load [expr {$ceff * 1e-3}]
    return [dict create ceff $ceff steps $steps \
        delay [read_table [dict get $driver delay] $slew $load "$name delay"] \
        transition [read_table [dict get $driver transition] $slew $load "$name transition"]]
}

# Return a pin's capacitance for one edge
proc ::broscil::reduce::pin_capacitance {library cell pin edge} {
    set attributes [lindex [::broscil::libread::pin $library $cell $pin] 2]
    foreach key [list ${edge}_capacitance capacitance] {
        if {[dict exists $attributes $key]} {
            set value [join [dict get $attributes $key]]
            if {![::broscil::is_number $value] || $value < 0} {
                ::broscil::fail "reduce_nets: $cell $pin $key is '$value'" REDUCE
            }
            return [expr {$value * 1e3}]
        }
    }
    ::broscil::fail "reduce_nets: $cell $pin has no capacitance in the Liberty" REDUCE
}

# List the related pins of an output
proc ::broscil::reduce::related_pins {library cell output} {
    set related {}
    foreach timing [::broscil::libread::children [::broscil::libread::pin $library $cell $output] timing] {
        set attributes [lindex $timing 2]
        if {[dict exists $attributes related_pin]} {
            lappend related [join [dict get $attributes related_pin]]
        }
    }
    if {[llength $related] == 0} {
        ::broscil::fail "reduce_nets: $cell $output has no timing arc in the Liberty" REDUCE
    }
    return [lsort -unique $related]
}

# Tell whether a pin of a net is an instance pin of a cell
proc ::broscil::reduce::cell_pin {data} {
    return [expr {[dict exists $data cell] && !([dict exists $data port] && [dict get $data port])}]
}

# namespace ::broscil::reduce
