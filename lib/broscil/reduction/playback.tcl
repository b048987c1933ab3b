# Ceff playback: the driver in ngspice into the full net and into its Ceff

namespace eval ::broscil {
    namespace export check_playback
}

namespace eval ::broscil::reduce {}

# Play Ceff back in ngspice
# The driver's related pin ramps at the slew into the full RC network of the SPEF, each
# load pin a capacitor of its Liberty capacitance of the edge, and into a capacitor of each
# edge's Ceff. The driver delay, input to driver pin at the Liberty's thresholds, must
# agree within the larger of 5 % and 2 ps. The full network also runs with the load cells
# themselves at its pins, which measures the Liberty's pin capacitance rather than the
# reduction, and the ramp driver's Ceff runs beside; both are reported. The full network's
# decks measure the first load pin's delay and transition. With -halve the full network
# also runs at half the step, which must move each delay by less than a tenth of the
# bound. Returns one entry a related pin and output edge.
proc ::broscil::check_playback {args} {
    lassign [parse_args check_playback $args {-spef -net -reduced -liberty -slew -run -label} {-halve}] options positional
    require_keys check_playback $options {-spef -net -reduced -liberty -slew -run}
    set name [dict get $options -net]
    set spef [read_spef [dict get $options -spef]]
    if {![dict exists $spef nets $name]} {
        fail "check_playback: [dict get $options -spef] has no net $name"
    }
    set net [dict get $spef nets $name]
    set result [dict get $options -reduced]
    set library [libread::read [dict get $options -liberty]]
    set slew [dict get $options -slew]
    set run [dict get $options -run]

    # Refuse a corner that is not the Liberty's
    # The decks take their models, temperature and supply from the current corner.
    libread::require_corner $library [dict get $options -liberty] [current_corner] check_playback REDUCE
    set label [expr {[dict exists $options -label] ? [dict get $options -label] : "playback $name"}]
    set halve [dict exists $options -halve]
    if {![dict exists $result cell] || [dict size [dict get $result ceff]] == 0} {
        fail "check_playback: net $name has no Ceff to play back"
    }
    if {[dict get $result slew] != $slew} {
        fail "check_playback: net $name was reduced at [dict get $result slew] ns, not at $slew ns"
    }

    # Build the decks
    set jobs {}
    set plan {}
    set cells [::broscil::netlist::network_load $net]
    dict for {related edges} [dict get $result ceff] {
        dict for {edge figures} $edges {
            set capacitors [::broscil::netlist::network_load $net [reduce::edge_pins $library $net $edge]]
            set loads [list full $capacitors cell $cells \
                ceff [list [format "cload drive 0 %.6e" [expr {[dict get $figures ceff] * 1e-15}]] {}] \
                ramp [list [format "cload drive 0 %.6e" [expr {[dict get $figures ramp_ceff] * 1e-15}]] {}]]
            foreach {kind load} $loads {
                set divisors [expr {$halve && $kind eq "full" ? {1 2} : {1}}]
                foreach divisor $divisors {
                    lassign [reduce::playback_deck $library $result $related $edge $figures $load $kind $slew $divisor] deck measures
                    set job [::broscil::jobs::prepare $run $deck $measures]
                    lappend jobs $job
                    lappend plan [list $related $edge $kind $divisor [dict get $job key]]
                }
            }
        }
    }
    set results [::broscil::jobs::run $jobs -label $label]

    # Collect the delays
    set delays [dict create]
    foreach entry $plan {
        lassign $entry related edge kind divisor key
        set values [dict get $results $key]
        dict set delays $related $edge $kind/$divisor [expr {([dict get $values output] - [dict get $values input]) * 1e9}]
        if {[dict exists $values load]} {
            dict set delays $related $edge $kind/$divisor/load [expr {([dict get $values load] - [dict get $values input]) * 1e9}]
            dict set delays $related $edge $kind/$divisor/slew [expr {abs([dict get $values load_upper] - [dict get $values load_lower]) * 1e9}]
        }
    }

    # Compare them
    set entries {}
    dict for {related edges} $delays {
        dict for {edge values} $edges {
            set full [dict get $values full/1]
            set ceff [dict get $values ceff/1]
            set figures [dict get $result ceff $related $edge]
            set entry [dict merge [dict create net $name related $related edge $edge slew $slew \
                ceff [dict get $figures ceff] full $full played $ceff table [dict get $figures delay] \
                load_delay [dict get $values full/1/load] load_transition [dict get $values full/1/slew] \
                cell [dict get $values cell/1] \
                ramp_ceff [dict get $figures ramp_ceff] ramp_error [expr {[dict get $values ramp/1] - $full}]] \
                [::broscil::chain::judge_delay $full $ceff]]
            if {[dict exists $values full/2]} {
                dict set entry halved [expr {[dict get $values full/2] - $full}]
                dict set entry halved_pass [reduce::judge_halving $full [dict get $values full/2]]
            }
            lappend entries $entry
        }
    }
    return $entries
}

# Return the load pins' Liberty capacitance of one edge
proc ::broscil::reduce::edge_pins {library net edge} {
    set pins [dict create]
    dict for {pin data} [dict get $net pins] {
        if {$pin eq [lindex [dict keys [dict get $net pins]] 0]} {
            continue
        }
        if {[cell_pin $data]} {
            dict set pins $pin [pin_capacitance $library [dict get $data cell] [lindex [split $pin :] 1] $edge]
        }
    }
    return $pins
}

# Judge a halved step
# Halving must move the delay by less than a tenth of the playback bound.
proc ::broscil::reduce::judge_halving {full halved} {
    set bound [dict get [::broscil::chain::judge_delay $full $full] bound]
    return [expr {abs($halved - $full) < 0.1 * $bound}]
}

# Judge a figure of OpenSTA's on the reduced SPEF against the full SPEF's
# Returns the relative error and whether it lies within 1 %. Two zeros agree; a zero
# against a nonzero value or a negative value fails.
proc ::broscil::reduce::judge_reduced {full reduced} {
    if {$full == 0 && $reduced == 0} {
        return [dict create error 0.0 pass 1]
    }
    if {!($full > 0) || $reduced < 0} {
        ::broscil::fail "check_reduced_spef: OpenSTA gives '$full' on the full SPEF and '$reduced' on the reduced one; a ratio needs a positive full value" REDUCE
    }
    set error [expr {($reduced - $full) / $full}]
    return [dict create error $error pass [expr {abs($error) <= 0.01}]]
}

# Build one playback deck
# Slew in ns; the related pin moves in the driver waveform. The step is the characteriser's,
# the shorter of a straight ramp of the slew and the output transition at Ceff over
# step_fraction, divided by the divisor.
proc ::broscil::reduce::playback_deck {library result related edge figures load kind slew divisor} {
    lassign $load load load_nodes
    set corner [::broscil::current_corner]
    set vdd [dict get $corner voltage]
    set cell_name [dict get $result cell]
    set output [lindex [split [dict get $result driver] :] 1]
    set cell [::broscil::cell $cell_name]

    # Choose the input edge from the arc's sense
    set side [lindex [dict get [::broscil::netlist::arc_of $cell_name $related $output] sides] 0]
    set rising [expr {($edge eq "rise") == ([dict get $side sense] eq "positive")}]
    set in_edge [expr {$rising ? "rise" : "fall"}]
    set levels [::broscil::libread::thresholds $library $edge]
    set input_levels [::broscil::libread::thresholds $library $in_edge]
    set ramp [expr {$slew / ([dict get $input_levels upper] - [dict get $input_levels lower])}]
    set shape [::broscil::driver_waveform]

    # Size the window and step
    # The window holds the input edge, three times the driver's delay and transition at
    # Ceff and four Elmore delays of the wire, which bound the load pin's settling.
    set elmore [expr {1e-3 * [tcl::mathfunc::max 0.0 {*}[dict values [dict get $figures elmore]]]}]
    set t0 0.02
    set input_edge [::broscil::waveform::duration $shape $slew $in_edge]
    set tstop [expr {$t0 + $input_edge + 3.0 * ([dict get $figures delay] + [dict get $figures transition]) + 4.0 * $elmore}]
    set step [expr {min($ramp, [dict get $figures transition]) / [::broscil::get_var step_fraction] / $divisor}]

    # Map the driver's ports
    set nodes [dict create $related related $output drive VDD VDD VSS VSS]
    set sides {}
    foreach {pin value} [dict get $side side] {
        dict set nodes $pin side_$pin
        lappend sides "vside_$pin side_$pin 0 [expr {$value ? {{vdd}} : 0}]"
    }
    set words [::broscil::netlist::port_nodes $cell_name $nodes]

    # Collect the netlists of the driver and the load cells
    set netlists [list [dict get $cell netlist_text]]
    foreach line [split $load \n] {
        if {[string match x_* $line]} {
            set load_cell [lindex $line end]
            set text [dict get [::broscil::cell $load_cell] netlist_text]
            if {$text ni $netlists} {
                lappend netlists $text
            }
        }
    }
    set mapping [dict create DRIVER $cell_name RELATED $related OUTPUT $output EDGE $edge \
        LOAD_NAME [dict get {full "the full RC network, load pins as capacitors" cell "the full RC network and the load cells" ceff "a capacitor of Ceff" ramp "a capacitor of the ramp driver's Ceff"} $kind] \
        SLEW [::broscil::decks::seconds $slew] PROCESS [dict get $corner process] \
        TEMPERATURE [dict get $corner temperature] NETLISTS [join $netlists \n] VDD $vdd \
        WAVEFORM [dict get $shape name] SOURCE [::broscil::waveform::pwl $shape $slew [list $t0 $in_edge] $vdd] \
        SIDES [join $sides \n] DRIVER_NODES [join $words] LOAD $load \
        STEP [::broscil::decks::seconds $step] TSTOP [::broscil::decks::seconds $tstop] \
        IN_V [format %.6g [expr {[dict get $input_levels input] * $vdd}]] DIR_IN $in_edge \
        OUT_V [format %.6g [expr {[dict get $levels threshold] * $vdd}]] DIR_OUT $edge]

    # Measure the first load pin on the full network
    set measures {input output}
    set lines {}
    if {[dict size $load_nodes]} {
        set node [lindex [dict values $load_nodes] 0]
        foreach {measure level} [list load threshold load_lower lower load_upper upper] {
            lappend lines ".meas tran $measure when v($node)=[format %.6g [expr {[dict get $levels $level] * $vdd}]] $edge=1"
            lappend measures $measure
        }
    }
    dict set mapping LOAD_MEASURES [expr {[llength $lines] ? [join $lines \n] : "* none: the load is one capacitor"}]
    return [list [::broscil::decks::fill reduction/playback.sp $mapping] $measures]
}

# namespace ::broscil::reduce
