# Characterisation of delay, transition, energy, capacitance and leakage

namespace eval ::broscil {
    namespace export char_library read_grids write_grids
    variable library
    array set library {}
    variable grids
    array set grids {}
}

namespace eval ::broscil::char {
    variable measures {input_1 output_1 lower_1 upper_1 supply_1 pin_1 swing_1 settled_1
        input_2 output_2 lower_2 upper_2 supply_2 pin_2 swing_2 settled_2}
    variable timing_tables {delay_rise delay_fall transition_rise transition_fall}
    variable figures_of
    array set figures_of {}
    variable points
    array set points {}
    variable estimates
    array set estimates {}
    variable supply
    array set supply {}
    variable settle_doublings 4
}

# Characterise the defined cells at the current operating condition
proc ::broscil::char_library {args} {
    variable cell_order
    variable library
    variable grids
    variable root
    lassign [parse_args char_library $args {-cells -grids -workers -run -max_points} {-refine}] options positional
    if {[llength $positional]} {
        fail "char_library: unexpected arguments '$positional'"
    }
    set corner [current_corner]
    set corner_name [dict get $corner name]
    set names [expr {[dict exists $options -cells] ? [dict get $options -cells] : $cell_order}]
    set refine [dict exists $options -refine]
    if {$refine == [dict exists $options -grids]} {
        fail "char_library: give either -refine (main job) or -grids FILE (the committed grids)"
    }
    set workers [expr {[dict exists $options -workers] ? [dict get $options -workers] : [jobs::cores]}]
    set run [expr {[dict exists $options -run] ? [dict get $options -run] : [file join $root build char $corner_name]}]
    set limit [expr {[dict exists $options -max_points] ? [dict get $options -max_points] : 14}]
    if {![string is integer -strict $limit] || $limit < 2} {
        fail "char_library: -max_points must be a whole number of at least 2, not '$limit'"
    }
    set label "char $corner_name"
    set started [clock milliseconds]

    # Forget the last call's points
    # Figures stay keyed by job, whose hash holds the whole deck; the points of a table,
    # its estimates and its leakage belong to this call's corner.
    array unset char::points
    array unset char::estimates
    array unset char::supply

    # Gather the arcs and their grids
    if {[dict exists $options -grids]} {
        read_grids [dict get $options -grids]
    }
    set arcs {}
    foreach name $names {
        set cell [cell $name]
        if {![dict exists $cell netlist_text]} {
            fail "char_library: $name has no netlist; call read_cells first"
        }
        set template [template [dict get $cell template]]
        foreach arc [cell_arcs $name] {
            set id [list $corner_name $name [dict get $arc output] [dict get $arc related]]
            if {$refine} {
                set grids($id) [dict create index_1 [dict get $template index_1] \
                    index_2 [dict get $template index_2] capped {}]
            } elseif {![info exists grids($id)]} {
                fail "char_library: the grids file has no grid for [join $id /]"
            }
            dict set arc id $id
            dict set arc cell $name
            lappend arcs $arc
        }
    }

    # Measure leakage first, since energies take it off
    set leakage [char::leakage $names $corner $run $workers $label]

    # Estimate each side state's output slews
    char::estimate $arcs $corner $run $workers $label

    # Simulate the grids, refining where asked
    for {set round 1} {$round <= 30} {incr round} {
        set wanted {}
        foreach arc $arcs {
            set grid $grids([dict get $arc id])
            lappend wanted $arc [char::grid_points $grid]
            if {$refine} {
                lappend wanted $arc [char::candidate_points $grid]
            }
        }
        char::simulate $wanted $corner $run $workers $label
        if {!$refine} {
            break
        }
        set grown 0
        foreach arc $arcs {
            set id [dict get $arc id]
            set grid [char::refine $arc $grids($id) $limit]
            if {$grid ne $grids($id)} {
                set grids($id) $grid
                incr grown
            }
        }
        say "$label: refinement round $round grew $grown of [llength $arcs] grids"
        if {$grown == 0} {
            break
        }
        if {$round == 30} {
            fail "char_library: refinement did not settle in 30 rounds"
        }
    }

    # Build the tables
    set cells_data [dict create]
    foreach arc $arcs {
        set id [dict get $arc id]
        set tables [char::tables $arc $grids($id)]
        dict set arc index_1 [dict get $grids($id) index_1]
        dict set arc index_2 [dict get $grids($id) index_2]
        dict set arc capped [dict get $grids($id) capped]
        dict set arc tables $tables
        dict lappend cells_data [dict get $arc cell] $arc
    }

    # Measure pin capacitance
    set pins [char::capacitance $arcs $corner $run $workers $label]

    # Store the library
    set result [dict create]
    foreach name $names {
        dict set result $name [dict create name $name area [kit_cell $name] \
            arcs [dict get $cells_data $name] pins [dict get $pins $name] \
            leakage [dict get $leakage $name] cell [cell $name] \
            waveform [dict get [driver_waveform] name]]
    }
    set library($corner_name) [dict create corner $corner cells $result waveform [driver_waveform]]
    set statistics [jobs::statistics]
    dict set library($corner_name) statistics $statistics
    dict set library($corner_name) seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    say "$label: done, [dict get $statistics started] runs, [dict get $statistics reused] reused"
    return $corner_name
}

# Return the characterised library of a corner
proc ::broscil::library_data {corner_name} {
    variable library
    if {![info exists library($corner_name)]} {
        fail "corner $corner_name is not characterised; call char_library first"
    }
    return $library($corner_name)
}

# List the side cases of an arc
proc ::broscil::char::cases {arc} {
    set cases {}
    foreach side [dict get $arc sides] {
        lappend cases [dict create cell [dict get $arc cell] output [dict get $arc output] \
            related [dict get $arc related] side [dict get $side side] sense [dict get $side sense]]
    }
    return $cases
}

# Prepare one arc job
proc ::broscil::char::arc_job {case corner slew load window run} {
    variable measures
    set deck [::broscil::decks::arc $case $corner $slew $load $window]
    return [::broscil::jobs::prepare $run $deck $measures]
}

# Estimate output slews on a long window
# Two runs a side state, at the smallest slew with the smallest and the largest load, give
# each output edge's slew as a line in load; the windows and steps of the grid follow from it.
proc ::broscil::char::estimate {arcs corner run workers label} {
    variable estimates
    set requests {}
    set window [dict create t0 0.02 first 40.0 second 40.0 step 0.02]
    foreach arc $arcs {
        set grid $::broscil::grids([dict get $arc id])
        set slew [lindex [dict get $grid index_1] 0]
        foreach case [cases $arc] {
            foreach load [list [lindex [dict get $grid index_2] 0] [lindex [dict get $grid index_2] end]] {
                lappend requests [list $case $slew $load $window]
            }
        }
    }
    set found [run_requests $requests $corner $run $workers "$label estimate"]
    foreach {low high} $found {
        lassign $low case slew load_low - figures_low
        lassign $high - - load_high - figures_high
        set estimates($case) [dict create loads [list $load_low $load_high] \
            rise [list [dict get $figures_low transition_rise] [dict get $figures_high transition_rise]] \
            fall [list [dict get $figures_low transition_fall] [dict get $figures_high transition_fall]]]
    }
}

# Run arc points until every window ends settled
# Each request is a case, slew, load and window. A window whose supply has not returned
# to leakage is doubled on that edge and run again, at most settle_doublings times.
# Returns each request with its job key and figures, in order.
proc ::broscil::char::run_requests {requests corner run workers label} {
    variable figures_of
    variable settle_doublings
    set pending {}
    foreach request $requests {
        lappend pending [llength $pending] $request 0
    }
    set done [dict create]
    while {[llength $pending]} {
        set jobs {}
        set plan {}
        foreach {position request doublings} $pending {
            lassign $request case slew load window
            set job [arc_job $case $corner $slew $load $window $run]
            lappend jobs $job
            lappend plan $position $request $doublings $job
        }
        set results [::broscil::jobs::run $jobs -workers $workers -label $label]
        set pending {}
        foreach {position request doublings job} $plan {
            lassign $request case slew load window

            # Key the figures by the job and the settling bound they were checked against
            set key [list [dict get $job key] [::broscil::get_var settle_share]]
            if {![info exists figures_of($key)]} {
                set status [catch {figures $case $corner $slew $load $window [dict get $results [lindex $key 0]]} found options]
                set code [expr {$status ? [dict get $options -errorcode] : {}}]
                if {[lrange $code 0 1] eq {BROSCIL SETTLE}} {
                    if {$doublings >= $settle_doublings} {
                        ::broscil::fail "$found, after $doublings doublings of the window; job [dict get $job folder]" SETTLE
                    }
                    lappend pending $position [list $case $slew $load [longer $window [lindex $code 2]]] [expr {$doublings + 1}]
                    continue
                } elseif {$status} {
                    return -options $options $found
                }
                set figures_of($key) $found
            }
            dict set done $position [list $case $slew $load $key $figures_of($key)]
        }
        if {[llength $pending]} {
            ::broscil::say "$label: [expr {[llength $pending] / 3}] windows doubled where the supply had not settled"
        }
    }
    return [lmap position [lsort -integer [dict keys $done]] {dict get $done $position}]
}

# Double the edge windows that did not settle
# Edges are the figures' window numbers, 1 and 2.
proc ::broscil::char::longer {window edges} {
    foreach edge $edges {
        set name [dict get {1 first 2 second} $edge]
        dict set window $name [expr {2.0 * [dict get $window $name]}]
    }
    return $window
}

# Choose the window and step of one point
proc ::broscil::char::window {case slew load} {
    variable estimates
    set estimate $estimates($case)
    lassign [dict get $estimate loads] load_low load_high
    if {$load < $load_low || $load > $load_high} {
        ::broscil::fail "window: load $load pF lies outside the estimate's $load_low to $load_high pF" TABLE
    }
    set share [expr {($load - $load_low) / double($load_high - $load_low)}]
    foreach edge {rise fall} {
        lassign [dict get $estimate $edge] low high
        set output($edge) [expr {max(0.001, $low + $share * ($high - $low))}]
    }
    set shape [::broscil::driver_waveform]
    set edge_rise [::broscil::waveform::duration $shape $slew rise]
    set edge_fall [::broscil::waveform::duration $shape $slew fall]
    set ramp_rise [expr {$slew / ([::broscil::get_var slew_upper_rise] - [::broscil::get_var slew_lower_rise])}]
    set ramp_fall [expr {$slew / ([::broscil::get_var slew_upper_fall] - [::broscil::get_var slew_lower_fall])}]
    set settle [::broscil::get_var settle_constants]

    # Size each edge's window from the input edge and the output's time constant
    # An exponential edge takes ln 4 time constants from 20 % to 80 %. The step follows the
    # input's 0 to 100 % time of a straight ramp of the same slew, as the grids were refined.
    set out_1 [expr {[dict get $case sense] eq "positive" ? "rise" : "fall"}]
    set out_2 [expr {$out_1 eq "rise" ? "fall" : "rise"}]
    set first [expr {$edge_rise + $settle * $output($out_1) / log(4.0)}]
    set second [expr {$edge_fall + $settle * $output($out_2) / log(4.0)}]
    set step [expr {min($ramp_rise, $ramp_fall, $output(rise), $output(fall)) / [::broscil::get_var step_fraction]}]
    return [dict create t0 0.02 first $first second $second step $step]
}

# Turn one run's measurements into figures
# Times are ns, capacitance pF, energy pJ. Each edge's window is charged the supply's
# leakage in the state the edge leads to, where the window spends nearly all its time.
# The load's C VDD^2 is taken off only where the output rises; a falling output is
# discharged to ground and draws nothing from the supply.
proc ::broscil::char::figures {case corner slew load window results} {
    set vdd [dict get $corner voltage]
    set where "[dict get $case cell] [dict get $case related] to [dict get $case output], side {[dict get $case side]}, slew $slew ns, load $load pF"
    foreach name [dict keys $results] {
        set value($name) [dict get $results $name]
    }
    set out(1) [expr {[dict get $case sense] eq "positive" ? "rise" : "fall"}]
    set out(2) [expr {$out(1) eq "rise" ? "fall" : "rise"}]
    set width(1) [expr {[dict get $window first] * 1e-9}]
    set width(2) [expr {[dict get $window second] * 1e-9}]
    set rest(1) [supply_leakage $case 1]
    set rest(2) [supply_leakage $case 0]
    set figures [dict create]
    set unsettled {}
    foreach edge {1 2} {
        set direction $out($edge)
        set delay [expr {($value(output_$edge) - $value(input_$edge)) * 1e9}]
        set transition [expr {($direction eq "rise" ? $value(upper_$edge) - $value(lower_$edge) : $value(lower_$edge) - $value(upper_$edge)) * 1e9}]
        if {$delay <= 0 || $transition <= 0} {
            ::broscil::fail "$where: $direction delay $delay ns and transition $transition ns must be positive" MEASURE
        }
        set charge [expr {-$value(supply_$edge) - $rest($edge) * $width($edge)}]
        set energy [expr {$vdd * $charge - ($direction eq "rise" ? $load * 1e-12 * $vdd * $vdd : 0.0)}]
        dict set figures delay_$direction $delay
        dict set figures transition_$direction $transition
        dict set figures energy_$direction [expr {$energy * 1e12}]

        # Check the supply is back at leakage
        # Its excess at the window's end, held for the window's length, must be under
        # settle_share of the edge's charge. A stacked node charges by subthreshold current
        # that falls as 1/t, so its charge grows with the log of the window and never ends;
        # the share bounds what one more doubling of the window would add.
        set excess [expr {-$value(settled_$edge) - $rest($edge)}]
        set share [expr {abs($excess) * $width($edge) / max(abs($charge), 1e-30)}]
        if {$share > [::broscil::get_var settle_share]} {
            dict set unsettled $edge "window $edge ends with the supply [format %.4g [expr {-$value(settled_$edge)}]] A against its leakage [format %.4g $rest($edge)] A ([format %.3g [expr {100.0 * $share}]] % of the edge's charge over the window)"
        }
    }
    if {[llength $unsettled]} {
        return -code error -errorcode [list BROSCIL SETTLE [dict keys $unsettled]] "$where: [join [dict values $unsettled] {; }]"
    }

    # Take the related pin's charge between the slew thresholds
    # The driver sees this charge while its edge moves between the thresholds that its
    # slew is measured at; the Miller charge that arrives as the input's tail settles is
    # counted only in the whole edge's figure, which is reported, not written.
    set rise_share [expr {[::broscil::get_var slew_upper_rise] - [::broscil::get_var slew_lower_rise]}]
    set fall_share [expr {[::broscil::get_var slew_upper_fall] - [::broscil::get_var slew_lower_fall]}]
    set rising [expr {-$value(pin_1) / ($rise_share * $vdd) * 1e12}]
    set falling [expr {$value(pin_2) / ($fall_share * $vdd) * 1e12}]
    if {$rising <= 0 || $falling <= 0} {
        ::broscil::fail "$where: pin capacitance $rising and $falling pF must be positive" MEASURE
    }
    dict set figures capacitance_swing_rise [expr {-$value(swing_1) / $vdd * 1e12}]
    dict set figures capacitance_swing_fall [expr {$value(swing_2) / $vdd * 1e12}]
    dict set figures capacitance_rise $rising
    dict set figures capacitance_fall $falling
    return $figures
}

# Return the supply's leakage current after an edge
# The related pin ends at the given value, the side pins as the case ties them.
proc ::broscil::char::supply_leakage {case related_value} {
    variable supply
    set state [concat [list [dict get $case related] $related_value] [dict get $case side]]
    set key [list [dict get $case cell] [state_key [dict get $case cell] $state]]
    if {![info exists supply($key)]} {
        ::broscil::fail "no leakage of [dict get $case cell] at {$state}; char::leakage runs first" MEASURE
    }
    return $supply($key)
}

# Order an input state by the cell's inputs
proc ::broscil::char::state_key {cell state} {
    return [lmap input [dict get [::broscil::cell $cell] inputs] {dict get $state $input}]
}

# List a grid's points
proc ::broscil::char::grid_points {grid} {
    set points {}
    foreach slew [dict get $grid index_1] {
        foreach load [dict get $grid index_2] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Return the midpoint of an interval
proc ::broscil::char::middle {low high} {
    return [format %.6g [expr {($low + $high) / 2.0}]]
}

# List the midpoints that refinement compares
proc ::broscil::char::candidate_points {grid} {
    set index_1 [dict get $grid index_1]
    set index_2 [dict get $grid index_2]
    set points {}
    foreach slew [lrange $index_1 0 end-1] next [lrange $index_1 1 end] {
        set slew_middle [middle $slew $next]
        foreach load $index_2 {
            lappend points [list $slew_middle $load]
        }
        foreach load [lrange $index_2 0 end-1] load_next [lrange $index_2 1 end] {
            lappend points [list $slew_middle [middle $load $load_next]]
        }
    }
    foreach slew $index_1 {
        foreach load [lrange $index_2 0 end-1] load_next [lrange $index_2 1 end] {
            lappend points [list $slew [middle $load $load_next]]
        }
    }
    return $points
}

# Simulate points of several arcs in one pool
# The value at a point is that of the slowest side state, for each output edge.
proc ::broscil::char::simulate {wanted corner run workers label} {
    variable points
    set requests {}
    array set asked {}
    foreach {arc list} $wanted {
        foreach point $list {
            lassign $point slew load
            set point_key [list [dict get $arc id] $slew $load]
            if {[info exists points($point_key)] || [info exists asked($point_key)]} {
                continue
            }
            set asked($point_key) 1
            foreach case [cases $arc] {
                lappend requests [list $case $slew $load [window $case $slew $load]]
            }
        }
    }
    set found [run_requests $requests $corner $run $workers $label]
    foreach entry $found {
        lassign $entry case slew load key
        set arc_id [list [dict get $corner name] [dict get $case cell] [dict get $case output] [dict get $case related]]
        lappend points([list $arc_id $slew $load]) [dict get $case side] $key
    }
}

# Pick the slowest side state for each output edge
# Transition and energy come from the side state whose delay is picked.
proc ::broscil::char::pick_worst {per_side} {
    set picked [dict create]
    foreach edge {rise fall} {
        set candidates {}
        foreach {side figures} $per_side {
            lappend candidates $side [dict get $figures delay_$edge]
        }
        lassign [::broscil::table::worst $candidates] side
        set figures [dict get $per_side $side]
        foreach name [list delay_$edge transition_$edge energy_$edge] {
            dict set picked $name [dict get $figures $name]
        }
        dict set picked side_$edge $side
    }
    return $picked
}

# Read a simulated point
# A point holds the job key of each side state; the figures are the job's.
proc ::broscil::char::point {id slew load name} {
    variable points
    variable figures_of
    set key [list $id $slew $load]
    if {![info exists points($key)]} {
        ::broscil::fail "point [join $id /] at $slew ns, $load pF was not simulated" TABLE
    }
    set per_side {}
    foreach {side job} $points($key) {
        lappend per_side $side $figures_of($job)
    }
    return [dict get [pick_worst $per_side] $name]
}

# Build an arc's tables on its grid
proc ::broscil::char::tables {arc grid} {
    set id [dict get $arc id]
    set tables [dict create]
    foreach name {delay_rise delay_fall transition_rise transition_fall energy_rise energy_fall} {
        set rows {}
        foreach slew [dict get $grid index_1] {
            set row {}
            foreach load [dict get $grid index_2] {
                lappend row [point $id $slew $load $name]
            }
            lappend rows $row
        }
        dict set tables $name $rows
    }
    return $tables
}

# Refine one grid
# An interval gains its midpoint where a simulated midpoint misses the interpolated value;
# a cell whose centre alone misses splits the axis with the larger miss at its edges.
proc ::broscil::char::refine {arc grid limit} {
    variable timing_tables
    set id [dict get $arc id]
    set index_1 [dict get $grid index_1]
    set index_2 [dict get $grid index_2]
    set tables [tables $arc $grid]
    set split_1 {}
    set split_2 {}
    for {set i 0} {$i < [llength $index_1] - 1} {incr i} {
        set slew [lindex $index_1 $i]
        set slew_next [lindex $index_1 $i+1]
        set slew_middle [middle $slew $slew_next]
        for {set j 0} {$j < [llength $index_2] - 1} {incr j} {
            set load [lindex $index_2 $j]
            set load_next [lindex $index_2 $j+1]
            set load_middle [middle $load $load_next]
            set along_1 0.0
            set along_2 0.0
            set centre 0.0
            foreach name $timing_tables {
                set values [dict get $tables $name]
                foreach {x y kind} [list $slew_middle $load 1 $slew_middle $load_next 1 \
                        $slew $load_middle 2 $slew_next $load_middle 2 $slew_middle $load_middle 0] {
                    set simulated [point $id $x $y $name]
                    set interpolated [::broscil::table::lookup $index_1 $index_2 $values $x $y [join $id /]]
                    set miss [::broscil::table::miss $simulated $interpolated]
                    switch $kind {
                        1 { set along_1 [expr {max($along_1, $miss)}] }
                        2 { set along_2 [expr {max($along_2, $miss)}] }
                        0 { set centre [expr {max($centre, $miss)}] }
                    }
                }
            }
            if {$along_1 > 1.0} {
                lappend split_1 $i
            }
            if {$along_2 > 1.0} {
                lappend split_2 $j
            }
            if {$centre > 1.0 && $along_1 <= 1.0 && $along_2 <= 1.0} {
                if {$along_1 >= $along_2} {
                    lappend split_1 $i
                } else {
                    lappend split_2 $j
                }
            }
        }
    }

    # Insert midpoints up to the cap
    set capped [dict get $grid capped]
    foreach axis {1 2} {
        set index [set index_$axis]
        set grown $index
        foreach i [lsort -integer -unique [set split_$axis]] {
            if {[llength $grown] >= $limit} {
                if {"index_$axis" ni $capped} {
                    lappend capped index_$axis
                }
                break
            }
            set grown [::broscil::table::insert $grown [middle [lindex $index $i] [lindex $index $i+1]]]
        }
        set index_$axis $grown
    }
    return [dict create index_1 $index_1 index_2 $index_2 capped $capped]
}

# Measure pin capacitance
# The charge that the related pin's source delivers while it moves between the slew
# thresholds, over that part of the swing, at the capacitance slew and load, in every
# sensitising side state; the largest is kept for each input edge.
proc ::broscil::char::capacitance {arcs corner run workers label} {
    set slew [::broscil::get_var capacitance_slew]
    set load [::broscil::get_var capacitance_load]
    set requests {}
    foreach arc $arcs {
        foreach case [cases $arc] {
            lappend requests [list $case $slew $load [window $case $slew $load]]
        }
    }
    set found [dict create]
    foreach entry [run_requests $requests $corner $run $workers "$label capacitance"] {
        lassign $entry case - - - figures
        foreach edge {rise fall swing_rise swing_fall} {
            set pin [list [dict get $case cell] [dict get $case related] $edge]
            dict lappend found $pin [dict get $case side] [dict get $figures capacitance_$edge]
        }
    }
    set pins [dict create]
    dict for {pin candidates} $found {
        lassign $pin cell related edge
        lassign [::broscil::table::worst $candidates] - value
        dict set pins $cell $related $edge $value
    }
    return $pins
}

# Measure leakage in every input state
# Leakage is the power that all sources give at the operating point, inputs included.
proc ::broscil::char::leakage {names corner run workers label} {
    variable supply
    set jobs {}
    set plan {}
    foreach name $names {
        set inputs [dict get [::broscil::cell $name] inputs]
        foreach values [::broscil::input_states $inputs] {
            set state [::broscil::side_pairs $inputs $values]
            set deck [::broscil::decks::leakage $name $corner $state]
            set expected [concat supply [lmap input $inputs {string tolower input_$input}]]
            set job [::broscil::jobs::prepare $run $deck $expected]
            lappend jobs $job
            lappend plan [list $name $state [dict get $job key]]
        }
    }
    set results [::broscil::jobs::run $jobs -workers $workers -label "$label leakage"]
    set leakage [dict create]
    foreach item $plan {
        lassign $item name state key
        set vdd [dict get $corner voltage]
        set current [expr {-[dict get $results $key supply]}]
        if {$current <= 0} {
            ::broscil::fail "$name at {$state}: supply leakage $current A must be positive" MEASURE
        }
        set supply([list $name [state_key $name $state]]) $current
        set power [expr {$current * $vdd}]
        foreach {pin value} $state {
            set power [expr {$power - $value * $vdd * [dict get $results $key [string tolower input_$pin]]}]
        }
        set power [expr {$power * 1e12}]
        if {$power <= 0} {
            ::broscil::fail "$name at {$state}: leakage $power pW must be positive" MEASURE
        }
        dict lappend leakage $name [list $state $power]
    }
    return $leakage
}

# Read committed grids
proc ::broscil::read_grids {path} {
    variable grids
    set text [read_text $path]
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^set_grid\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+-index_1\s+\{([^\}]*)\}\s+-index_2\s+\{([^\}]*)\}\s*$} $line -> corner cell output related index_1 index_2]} {
            fail "read_grids: $path line $number is not a set_grid line: '$line'" GRID
        }
        check_index read_grids "$path line $number index_1" $index_1
        check_index read_grids "$path line $number index_2" $index_2
        set id [list $corner $cell $output $related]
        if {[info exists seen($id)]} {
            fail "read_grids: $path line $number repeats the grid of [join $id /] from line $seen($id)" GRID
        }
        set seen($id) $number
        set grids($id) [dict create index_1 $index_1 index_2 $index_2 capped {}]
        incr count
    }
    if {$count == 0} {
        fail "read_grids: $path holds no grid" GRID
    }
    return $count
}

# Write the refined grids
proc ::broscil::write_grids {args} {
    variable grids
    lassign [parse_args write_grids $args {-corner -command} {}] options positional
    if {[llength $positional] != 1 || ![dict exists $options -corner] || ![dict exists $options -command]} {
        fail "write_grids: give -corner NAME -command TEXT FILE"
    }
    set corner [dict get $options -corner]
    set lines [list "# Refined index lists of corner $corner: input slew (ns) by output load (pF)" \
        "# Generated by '[dict get $options -command]'; do not edit. CI simulates exactly these grids." ""]
    foreach id [lsort [array names grids]] {
        if {[lindex $id 0] ne $corner} {
            continue
        }
        lassign $id - cell output related
        lappend lines "set_grid $corner $cell $output $related -index_1 {[dict get $grids($id) index_1]} -index_2 {[dict get $grids($id) index_2]}"
    }
    write_text [lindex $positional 0] [join $lines \n]\n
    return [lindex $positional 0]
}

# List the grids that hit the point cap
proc ::broscil::capped_grids {corner} {
    variable grids
    set capped {}
    foreach id [lsort [array names grids]] {
        if {[lindex $id 0] eq $corner && [llength [dict get $grids($id) capped]]} {
            lappend capped [list $id [dict get $grids($id) capped]]
        }
    }
    return $capped
}

# namespace ::broscil
