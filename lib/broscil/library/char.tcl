# Characterisation of delay, transition, energy, capacitance and leakage

namespace eval ::broscil {
    namespace export char_library read_grids write_grids
    variable library
    array set library {}
    variable grids
    array set grids {}
}

namespace eval ::broscil::char {
    variable measures {input_1 output_1 delay_1 transition_1 level_1 supply_1 settled_1 peak_1
        input_2 output_2 delay_2 transition_2 level_2 supply_2 settled_2 peak_2}
    variable capacitance_measures {output_1 held_1 lower_1 upper_1 start_1 end_1 pin_1 level_1
        output_2 held_2 upper_2 lower_2 start_2 end_2 pin_2 level_2}
    variable capacitance_driver sg13g2_inv_1
    variable capacitance_settle 4.0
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
    variable library
    set settings [char_library_options $args]
    lassign [lmap key {corner names workers run label} {dict get $settings $key}] corner names workers run label
    set corner_name [dict get $corner name]
    set started [clock milliseconds]
    set before [jobs::statistics]

    # Forget the last call's points
    # Figures stay keyed by job, whose hash holds the whole deck; the points of a table,
    # its estimates and its leakage belong to this call's corner.
    array unset char::points
    array unset char::estimates
    array unset char::supply

    # Gather the arcs and their grids
    set arcs [char_library_arcs $settings]

    # Measure leakage first, since energies take it off
    set leakage [char::leakage $names $corner $run $workers $label]

    # Estimate each side state's output slews
    char::estimate $arcs $corner $run $workers $label

    # Simulate the grids, refining where asked
    char_library_simulate $arcs $settings

    # Build the tables
    set cells_data [char_library_tables $arcs]

    # Measure pin capacitance
    set pins [char::capacitance $arcs $corner $run $workers $label]

    # Prove the step by halving it at each table's four corners (design review RV-1)
    set halving {}
    if {[dict exists $settings options -halve]} {
        set halving [char::halve $arcs $corner $run $workers $label]
    }

    # Store the library
    set library($corner_name) [char_library_data $corner $names $cells_data $pins $leakage $halving]
    set statistics [dict map {name value} [jobs::statistics] {expr {$value - [dict get $before $name]}}]
    dict set library($corner_name) statistics $statistics
    dict set library($corner_name) seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    say "$label: done, [dict get $statistics started] runs, [dict get $statistics reused] reused"
    return $corner_name
}

# Read char_library's options
# Returns the options with the corner, the cells, the workers, the run folder, the point
# limits and the progress label.
proc ::broscil::char_library_options {arguments} {
    variable cell_order
    variable root
    lassign [parse_args char_library $arguments {-cells -grids -workers -run -decade_points -least_points -ranges} {-refine -halve}] options positional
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
    set decade_points [expr {[dict exists $options -decade_points] ? [dict get $options -decade_points] : 6}]
    set least_points [expr {[dict exists $options -least_points] ? [dict get $options -least_points] : 14}]
    foreach {key value} [list -decade_points $decade_points -least_points $least_points] {
        if {![string is integer -strict $value] || $value < 2} {
            fail "char_library: $key must be a whole number of at least 2, not '$value'"
        }
    }
    set label "char $corner_name"
    return [dict create options $options corner $corner names $names refine $refine workers $workers \
        run $run decade_points $decade_points least_points $least_points label $label]
}

# Gather the arcs and their grids
# Reads the committed grids, or starts a grid for each arc to refine. Returns the arcs,
# each with its grid's id and its cell.
proc ::broscil::char_library_arcs {settings} {
    variable grids
    set options [dict get $settings options]
    set names [dict get $settings names]
    set corner_name [dict get $settings corner name]
    set refine [dict get $settings refine]
    if {[dict exists $options -grids]} {
        read_grids [dict get $options -grids]
    }
    set arcs {}
    foreach name $names {
        set cell [cell $name]
        if {![dict exists $cell netlist_text]} {
            fail "char_library: $name has no netlist; call read_cells first"
        }
        # Start from the shuttle's ranges, or else from the cell's template
        set template [template [dict get $cell template]]
        set start [list [dict get $template index_1] [dict get $template index_2]]
        if {[dict exists $options -ranges]} {
            if {![dict exists $options -ranges $name]} {
                fail "char_library: the ranges hold no range of $name"
            }
            set range [dict get $options -ranges $name]
            set start [list [range_grid {*}[dict get $range slews]] [range_grid {*}[dict get $range loads]]]
        }
        foreach arc [cell_arcs $name] {
            set id [list $corner_name $name [dict get $arc output] [dict get $arc related]]
            if {$refine} {
                set grids($id) [dict create index_1 [lindex $start 0] index_2 [lindex $start 1] capped {} \
                    start_index_1 [lindex $start 0] start_index_2 [lindex $start 1]]
            } elseif {![info exists grids($id)]} {
                fail "char_library: the grids file has no grid for [join $id /]"
            }
            dict set arc id $id
            dict set arc cell $name
            lappend arcs $arc
        }
    }
    return $arcs
}

# Simulate the grids, refining where asked
# Each round simulates every grid's points, and a refined grid's candidates too, then
# refines the grids; the rounds stop when no grid grows.
proc ::broscil::char_library_simulate {arcs settings} {
    variable grids
    lassign [lmap key {corner run workers label refine} {dict get $settings $key}] corner run workers label refine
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
        set grown [char_library_refine $arcs [dict get $settings decade_points] [dict get $settings least_points]]
        say "$label: refinement round $round grew $grown of [llength $arcs] grids"
        if {$grown == 0} {
            break
        }
        if {$round == 30} {
            fail "char_library: refinement did not settle in 30 rounds"
        }
    }
}

# Refine each arc's grid once
# Returns how many grids grew.
proc ::broscil::char_library_refine {arcs decade_points least_points} {
    variable grids
    set grown 0
    foreach arc $arcs {
        set id [dict get $arc id]
        set limits [lmap axis {index_1 index_2} {
            char::point_cap [dict get $grids($id) $axis] $decade_points $least_points
        }]
        set grid [char::refine $arc $grids($id) $limits]
        if {$grid ne $grids($id)} {
            set grids($id) $grid
            incr grown
        }
    }
    return $grown
}

# Build the tables
# An arc keeps its six default tables under tables and each side state's under states.
# Returns the arcs of each cell, keyed by cell name.
proc ::broscil::char_library_tables {arcs} {
    variable grids
    set cells_data [dict create]
    foreach arc $arcs {
        set id [dict get $arc id]
        set tables [char::tables $arc $grids($id)]
        dict set arc index_1 [dict get $grids($id) index_1]
        dict set arc index_2 [dict get $grids($id) index_2]
        dict set arc capped [dict get $grids($id) capped]
        dict set arc tables [dict remove $tables states]
        dict set arc states [dict get $tables states]
        dict lappend cells_data [dict get $arc cell] $arc
    }
    return $cells_data
}

# Gather the library data of a corner
# Returns the corner, each cell's area, arcs, pins and leakage, the driver waveform and the
# halving.
proc ::broscil::char_library_data {corner names cells_data pins leakage halving} {
    set result [dict create]
    foreach name $names {
        dict set result $name [dict create name $name area [kit_cell $name] \
            arcs [dict get $cells_data $name] pins [dict get $pins $name] \
            leakage [dict get $leakage $name] cell [cell $name] \
            waveform [dict get [driver_waveform] name]]
    }
    return [dict create corner $corner cells $result waveform [driver_waveform] halving $halving]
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

# Estimate output slews and delays on a long window
# Each side state runs at the smallest and the largest load at slews laid over the grid's
# range at two a decade, a function of the range's ends alone, so a refined grid gives the
# same estimates as the grid it started from. Windows and steps follow from them.
proc ::broscil::char::estimate {arcs corner run workers label} {
    variable estimates
    set requests {}
    set shape [::broscil::driver_waveform]
    foreach arc $arcs {
        set grid $::broscil::grids([dict get $arc id])
        set slews [::broscil::range_grid [lindex [dict get $grid index_1] 0] [lindex [dict get $grid index_1] end]]
        set loads [list [lindex [dict get $grid index_2] 0] [lindex [dict get $grid index_2] end]]
        foreach case [cases $arc] {
            foreach slew $slews {
                set edge [expr {max([::broscil::waveform::duration $shape $slew rise], [::broscil::waveform::duration $shape $slew fall])}]
                set window [dict create t0 0.02 first [expr {$edge + 40.0}] second [expr {$edge + 40.0}] step 0.02]
                foreach load $loads {
                    lappend requests [list $case $slew $load $window]
                }
            }
        }
    }
    set found [run_requests $requests $corner $run $workers "$label estimate"]
    array unset estimates
    foreach {low high} $found {
        lassign $low case slew load_low - figures_low
        lassign $high - - load_high - figures_high
        set entry [dict create slew $slew]
        foreach name {transition_rise transition_fall delay_rise delay_fall} {
            dict set entry $name [list [dict get $figures_low $name] [dict get $figures_high $name]]
        }
        dict set estimates($case) loads [list $load_low $load_high]
        dict lappend estimates($case) slews $entry
    }
}

# Read an estimate at a point
# Linear in load between the two estimated loads; in slew, the estimate at the largest
# estimated slew at or below the point's, since an output edge grows with its input's slew
# and a smaller estimate only makes the step finer.
proc ::broscil::char::estimated {case slew load name} {
    variable estimates
    if {![info exists estimates($case)]} {
        ::broscil::fail "window: no estimate of [dict get $case cell] [dict get $case related] {[dict get $case side]}; char::estimate runs first" TABLE
    }
    set estimate $estimates($case)
    foreach {label value} [list slew $slew load $load] {
        if {![::broscil::is_number $value] || $value <= 0} {
            ::broscil::fail "window: the $label '$value' must be a positive number" TABLE
        }
    }
    lassign [dict get $estimate loads] load_low load_high
    if {$load < $load_low * (1 - 1e-9) || $load > $load_high * (1 + 1e-9)} {
        ::broscil::fail "window: load $load pF lies outside the estimate's $load_low to $load_high pF" TABLE
    }
    # Take the largest estimated slew at or below the point's
    set entries [dict get $estimate slews]
    set chosen {}
    set previous 0.0
    foreach entry $entries {
        if {[dict get $entry slew] <= $previous} {
            ::broscil::fail "window: the estimate's slews of [dict get $case cell] [dict get $case related] must rise" TABLE
        }
        set previous [dict get $entry slew]
        if {[dict get $entry slew] <= $slew * (1 + 1e-9)} {
            set chosen $entry
        }
    }
    if {$chosen eq ""} {
        ::broscil::fail "window: slew $slew ns lies below the estimate's [dict get [lindex $entries 0] slew] ns" TABLE
    }
    lassign [dict get $chosen $name] low high
    set share [expr {($load - $load_low) / double($load_high - $load_low)}]
    return [expr {$low + $share * ($high - $low)}]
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
# Each edge's window holds the input edge, the estimated delay and settle_constants of the
# output's time constants; an exponential edge takes ln 4 time constants from 20 % to 80 %.
proc ::broscil::char::window {case slew load} {
    foreach edge {rise fall} {
        set output($edge) [expr {max(0.001, [estimated $case $slew $load transition_$edge])}]
        set delay($edge) [expr {max(0.0, [estimated $case $slew $load delay_$edge])}]
    }
    set shape [::broscil::driver_waveform]
    set edge_rise [::broscil::waveform::duration $shape $slew rise]
    set edge_fall [::broscil::waveform::duration $shape $slew fall]
    set settle [::broscil::get_var settle_constants]
    set out_1 [expr {[dict get $case sense] eq "positive" ? "rise" : "fall"}]
    set out_2 [expr {$out_1 eq "rise" ? "fall" : "rise"}]
    set first [expr {$edge_rise + $delay($out_1) + $settle * $output($out_1) / log(4.0)}]
    set second [expr {$edge_fall + $delay($out_2) + $settle * $output($out_2) / log(4.0)}]
    set step [step $output(rise) $output(fall)]
    return [dict create t0 0.02 first $first second $second step $step]
}

# Choose the maximum step from the output's edges
# The step is step_fraction of the faster output edge, each counted as the 0 to 100 % time
# of a straight ramp of its 20 to 80 % slew. A fast input edge is resolved by its own
# breakpoints, so it does not set the step (design review RV-1). The plan's step from the
# slower edge was tried: a slow input into a light load switches the output in a fraction
# of the input's ramp, and at fast_1p32V_m40C, 7 ns and 1 fF its 233 ps step put
# sg13g2_mux2_1 S's delay 47 ps off a 1 ps step's. Internal nodes that switch faster than
# the output are left to ngspice's truncation error control, which the decks tighten.
proc ::broscil::char::step {output_rise output_fall} {
    foreach value [list $output_rise $output_fall] {
        if {![::broscil::is_number $value] || $value <= 0} {
            ::broscil::fail "step: the output slews $output_rise and $output_fall ns must be positive numbers" TABLE
        }
    }
    set share_rise [expr {[::broscil::get_var slew_upper_rise] - [::broscil::get_var slew_lower_rise]}]
    set share_fall [expr {[::broscil::get_var slew_upper_fall] - [::broscil::get_var slew_lower_fall]}]
    set faster [expr {min($output_rise / $share_rise, $output_fall / $share_fall)}]
    return [expr {$faster / [::broscil::get_var step_fraction]}]
}

# Turn one run's measurements into figures
# Times are ns, energy pJ. Each edge's window is charged the supply's leakage in the
# state the edge leads to, where the window spends nearly all its time. The load's
# C VDD^2 is taken off only where the output rises; a falling output is discharged to
# ground and draws nothing from the supply.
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
    set start(1) [dict get $window t0]
    set start(2) [expr {[dict get $window t0] + [dict get $window first]}]
    set figures [dict create]
    set unsettled {}
    foreach edge {1 2} {
        set direction $out($edge)

        # Refuse impossible edges
        # A negative delay is legal: a slow input into a light load crosses 50 % after the
        # output does (design review CR-3). An output that moves before its input edge
        # starts, or a transition of zero or less, is not.
        set delay [expr {$value(delay_$edge) * 1e9}]
        set transition [expr {$value(transition_$edge) * 1e9}]
        set lead [expr {$value(output_$edge) * 1e9 - $start($edge)}]
        if {$transition <= 0} {
            ::broscil::fail "$where: $direction transition $transition ns must be positive" MEASURE
        }
        if {$lead < 0} {
            ::broscil::fail "$where: the $direction output crosses [format %.4g [expr {-$lead}]] ns before its input edge starts" MEASURE
        }

        # Check the output reached its rail
        # Within settle_share of the supply at the window's end; a falling output draws no
        # supply current, so the supply's settling alone can't show it unfinished.
        set rail [expr {$direction eq "rise" ? $vdd : 0.0}]
        if {abs($value(level_$edge) - $rail) > [::broscil::get_var settle_share] * $vdd} {
            dict lappend unsettled $edge "window $edge ends with the output at [format %.4g $value(level_$edge)] V, short of its rail at $rail V"
        }
        set charge [expr {-$value(supply_$edge) - $rest($edge) * $width($edge)}]
        set energy [expr {$vdd * $charge - ($direction eq "rise" ? $load * 1e-12 * $vdd * $vdd : 0.0)}]
        dict set figures delay_$direction $delay
        dict set figures transition_$direction $transition
        dict set figures energy_$direction [expr {$energy * 1e12}]

    }

    # Check the supply is back at leakage
    # Its excess at each window's end must be under settle_share of the point's peak supply
    # current over leakage; a falling output's own peak can be a small through-current. A
    # stacked node charges by subthreshold current that falls as 1/t, so its charge grows
    # with the log of the window and never ends: energy is the supply's charge over the
    # window (the input edge and settle_constants output time constants), and the tail
    # after it is not counted (design review WR-2, WR-3).
    set peak [expr {max(-$value(peak_1) - $rest(1), -$value(peak_2) - $rest(2))}]
    if {$peak <= 0} {
        ::broscil::fail "$where: neither window draws supply current above leakage" MEASURE
    }
    foreach edge {1 2} {
        set excess [expr {-$value(settled_$edge) - $rest($edge)}]
        set share [expr {abs($excess) / $peak}]
        if {$share > [::broscil::get_var settle_share]} {
            dict lappend unsettled $edge "window $edge ends with the supply [format %.4g [expr {-$value(settled_$edge)}]] A against its leakage [format %.4g $rest($edge)] A ([format %.3g [expr {100.0 * $share}]] % of the point's peak [format %.4g $peak] A over leakage)"
        }
    }
    if {[llength $unsettled]} {
        return -code error -errorcode [list BROSCIL SETTLE [lsort [dict keys $unsettled]]] "$where: [join [concat {*}[dict values $unsettled]] {; }]"
    }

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

# Return the geometric midpoint of an interval
# The axes are log spaced, so an interval splits at the geometric mean of its ends.
proc ::broscil::char::middle {low high} {
    if {![::broscil::is_number $low] || ![::broscil::is_number $high] || $low <= 0 || $high <= $low} {
        ::broscil::fail "refinement: the interval $low to $high must be positive and rising" TABLE
    }
    return [format %.6g [expr {sqrt($low * $high)}]]
}

# Return the most points an axis may hold
# At most decade_points a decade of the axis's range, and never fewer than least_points
# (design review RV-5).
proc ::broscil::char::point_cap {index decade_points least_points} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {[llength $index] < 2 || ![::broscil::is_number $first] || ![::broscil::is_number $last] || $first <= 0 || $last <= $first} {
        ::broscil::fail "point cap: the index '$index' must rise from a positive value" TABLE
    }
    set decades [expr {log10($last / double($first))}]
    return [expr {max($least_points, int(floor($decade_points * $decades + 1e-9)))}]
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

# Take each figure's largest value over the side states
# Each figure is picked on its own, so a state's transition or energy may be kept where
# another state has the larger delay. Ties keep the first state listed.
proc ::broscil::char::pick_worst {per_side} {
    set picked [dict create]
    foreach name [dict keys [lindex $per_side 1]] {
        set candidates {}
        foreach {side figures} $per_side {
            if {![dict exists $figures $name]} {
                ::broscil::fail "worst side state: side state {$side} has no figure $name" TABLE
            }
            lappend candidates $side [dict get $figures $name]
        }
        dict set picked $name [lindex [::broscil::table::worst $candidates] 1]
    }
    return $picked
}

# Read a simulated point
# A point holds the job key of each side state; the figures are the job's. Without a side
# the figure is the largest over the states; with one, it is that state's.
proc ::broscil::char::point {id slew load name {side ""}} {
    variable points
    variable figures_of
    set key [list $id $slew $load]
    if {![info exists points($key)]} {
        ::broscil::fail "point [join $id /] at $slew ns, $load pF was not simulated" TABLE
    }
    set per_side {}
    foreach {state job} $points($key) {
        if {![dict exists $figures_of($job) $name]} {
            ::broscil::fail "point [join $id /] at $slew ns, $load pF has no figure $name in side state {$state}" TABLE
        }
        lappend per_side $state $figures_of($job)
    }

    # Read one side state
    # A list of no pairs is the side state of a one-input cell, so a side is asked for
    # by its presence in the call, not by being empty.
    if {[llength [info level 0]] == 6} {
        foreach {state figures} $per_side {
            if {$state eq $side} {
                return [dict get $figures $name]
            }
        }
        ::broscil::fail "point [join $id /] at $slew ns, $load pF holds no side state {$side}" TABLE
    }
    return [dict get [pick_worst $per_side] $name]
}

# Build an arc's tables on its grid
# Returns the six default tables, each entry the largest over the side states, and under
# states each side state's sense and six tables, in the order of the arc's sides. An arc
# given by its id alone gets no states.
proc ::broscil::char::tables {arc grid} {
    set id [dict get $arc id]
    set names {delay_rise delay_fall transition_rise transition_fall energy_rise energy_fall}
    set sides [expr {[dict exists $arc sides] ? [dict get $arc sides] : {}}]

    # List the default and each side state
    # The default reads point without a side; a state reads it with its side.
    set sets [list {}]
    foreach side $sides {
        lappend sets [list [dict get $side side]]
    }

    # Fill each set's tables
    set filled {}
    foreach side $sets {
        set set_tables [dict create]
        foreach name $names {
            set rows {}
            foreach slew [dict get $grid index_1] {
                set row {}
                foreach load [dict get $grid index_2] {
                    lappend row [point $id $slew $load $name {*}$side]
                }
                lappend rows $row
            }
            dict set set_tables $name $rows
        }
        lappend filled $set_tables
    }

    # Gather the states under the default tables
    set tables [lindex $filled 0]
    set states {}
    foreach side $sides set_tables [lrange $filled 1 end] {
        lappend states [dict create side [dict get $side side] sense [dict get $side sense] tables $set_tables]
    }
    dict set tables states $states
    return $tables
}

# Refine one grid
# An interval gains its midpoint where a simulated midpoint misses the interpolated value
# of the default table or of any side state's table; a cell whose centre alone misses
# splits the axis with the larger miss at its edges. Limits are the points each axis may
# hold, index_1 first.
proc ::broscil::char::refine {arc grid limits} {
    variable timing_tables
    if {[llength $limits] != 2 || ![string is integer -strict [lindex $limits 0]] || ![string is integer -strict [lindex $limits 1]]
            || [lindex $limits 0] < 2 || [lindex $limits 1] < 2} {
        ::broscil::fail "refinement: the limits '$limits' must be two whole numbers of at least 2, index_1's first" TABLE
    }
    set id [dict get $arc id]
    set index_1 [dict get $grid index_1]
    set index_2 [dict get $grid index_2]
    set tables [tables $arc $grid]
    set sets [list {} $tables]
    if {[llength [dict get $arc sides]] > 1} {
        foreach state [dict get $tables states] {
            lappend sets [list [dict get $state side]] [dict get $state tables]
        }
    }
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
            foreach {side set_tables} $sets {
                foreach name $timing_tables {
                    set values [dict get $set_tables $name]
                    foreach {x y kind} [list $slew_middle $load 1 $slew_middle $load_next 1 \
                            $slew $load_middle 2 $slew_next $load_middle 2 $slew_middle $load_middle 0] {
                        set simulated [point $id $x $y $name {*}$side]
                        set interpolated [::broscil::table::lookup $index_1 $index_2 $values $x $y [join $id /]]
                        set miss [::broscil::table::miss $simulated $interpolated]
                        switch $kind {
                            1 { set along_1 [expr {max($along_1, $miss)}] }
                            2 { set along_2 [expr {max($along_2, $miss)}] }
                            0 { set centre [expr {max($centre, $miss)}] }
                        }
                    }
                }
            }
            if {$along_1 > 1.0} {
                lappend split_1 [list $i $along_1]
            }
            if {$along_2 > 1.0} {
                lappend split_2 [list $j $along_2]
            }
            if {$centre > 1.0 && $along_1 <= 1.0 && $along_2 <= 1.0} {
                if {$along_1 >= $along_2} {
                    lappend split_1 [list $i $centre]
                } else {
                    lappend split_2 [list $j $centre]
                }
            }
        }
    }

    # Insert midpoints up to the cap, the largest miss first
    set capped [dict get $grid capped]
    foreach axis {1 2} limit $limits {
        set index [set index_$axis]
        set grown $index
        set largest [dict create]
        foreach pair [set split_$axis] {
            lassign $pair interval miss
            if {![dict exists $largest $interval] || $miss > [dict get $largest $interval]} {
                dict set largest $interval $miss
            }
        }
        set order [lmap pair [lsort -real -decreasing -index 1 [lsort -integer -index 0 [lmap {interval miss} $largest {list $interval $miss}]]] {lindex $pair 0}]
        foreach i $order {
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
    return [dict replace $grid index_1 $index_1 index_2 $index_2 capped $capped]
}

# Halve the step at each table's four corners and its coarsest point
# Every side state's delay and transition on both edges must move less than the larger of
# 0.2 % and 0.1 ps. The estimates are exact at the corners, so each state is also halved
# at the grid point where its simulated output edges give the fewest steps a fiftieth of
# an edge. Returns one entry a point and state with its largest move.
proc ::broscil::char::halve {arcs corner run workers label} {
    set share_rise [expr {[::broscil::get_var slew_upper_rise] - [::broscil::get_var slew_lower_rise]}]
    set share_fall [expr {[::broscil::get_var slew_upper_fall] - [::broscil::get_var slew_lower_fall]}]
    set requests {}
    foreach arc $arcs {
        set id [dict get $arc id]
        set grid $::broscil::grids($id)
        set index_1 [dict get $grid index_1]
        set index_2 [dict get $grid index_2]
        foreach case [cases $arc] {
            set chosen {}
            foreach slew [list [lindex $index_1 0] [lindex $index_1 end]] {
                foreach load [list [lindex $index_2 0] [lindex $index_2 end]] {
                    lappend chosen [list $slew $load]
                }
            }

            # Find the coarsest point
            set side [dict get $case side]
            set coarsest {}
            set least 0.0
            foreach point [grid_points $grid] {
                lassign $point slew load
                set faster [expr {min([point $id $slew $load transition_rise $side] / $share_rise, [point $id $slew $load transition_fall $side] / $share_fall)}]
                set fraction [expr {$faster / [dict get [window $case $slew $load] step]}]
                if {$coarsest eq "" || $fraction < $least} {
                    set coarsest $point
                    set least $fraction
                }
            }
            if {$coarsest ni $chosen} {
                lappend chosen $coarsest
            }
            foreach point $chosen {
                lassign $point slew load
                set window [window $case $slew $load]
                set half [dict replace $window step [expr {[dict get $window step] / 2.0}]]
                lappend requests [list $case $slew $load $window] [list $case $slew $load $half]
            }
        }
    }
    set found [run_requests $requests $corner $run $workers "$label step halving"]
    set entries {}
    foreach {full halved} $found {
        lassign $full case slew load - figures
        lassign $halved - - - - halved_figures
        set entry [judge_halving $figures $halved_figures]
        lappend entries [dict merge [dict create cell [dict get $case cell] related [dict get $case related] \
            side [dict get $case side] slew $slew load $load] $entry]
    }
    return $entries
}

# Judge one halving
# Times in ns. Returns the largest move in ps and as a share of the bound, and whether it passed.
proc ::broscil::char::judge_halving {full halved} {
    set worst_share 0.0
    set worst_move 0.0
    set worst_name ""
    foreach name {delay_rise delay_fall transition_rise transition_fall} {
        foreach figures [list $full $halved] {
            if {![dict exists $figures $name] || ![::broscil::is_number [dict get $figures $name]]} {
                ::broscil::fail "step halving: no number for $name" TABLE
            }
        }
        set a [dict get $full $name]
        set b [dict get $halved $name]
        set bound [expr {max(0.002 * abs($a), 0.0001)}]
        set share [expr {abs($b - $a) / $bound}]
        if {$worst_name eq "" || $share > $worst_share} {
            set worst_share $share
            set worst_move [expr {1000.0 * ($b - $a)}]
            set worst_name $name
        }
    }
    return [dict create figure $worst_name move_ps $worst_move share $worst_share pass [expr {$worst_share <= 1.0}]]
}

# Measure pin capacitance
# The charge that the related pin has taken when its cell's output crosses the delay
# threshold, over the pin's own swing by then, in every sensitising side state; the
# largest is kept for each input edge. The pin is one of four inputs on the second of two
# stages of capacitance_driver, so its edge is a gate's edge whose speed follows the
# corner; the cell and every other input's cell carry capacitance_load. Miller charge that
# arrives after the output has switched no longer delays the pin's own cell. How much of it
# lands inside the driver's edge follows the net, which one figure per edge cannot: in the
# chain test's decks at fast_1p32V_m40C an sg13g2_nand2_2 A pin takes 4.2 to 4.5 fF by a
# bare net's delay threshold, and 7.75 to 7.79 fF between the slew thresholds of a net of
# twelve such inputs with open outputs, against 5.59 and 5.72 fF written (design review
# PC-3).
proc ::broscil::char::capacitance {arcs corner run workers label} {
    variable capacitance_driver
    variable capacitance_measures
    set slew [::broscil::get_var capacitance_slew]
    set load [::broscil::get_var capacitance_load]
    set window [capacitance_window $slew]

    # Run every case
    set jobs {}
    set plan {}
    foreach arc $arcs {
        foreach case [cases $arc] {
            set deck [::broscil::decks::capacitance $case $corner $slew $load $window $capacitance_driver]
            set job [::broscil::jobs::prepare $run $deck $capacitance_measures]
            lappend jobs $job
            lappend plan $case $job
        }
    }
    set results [::broscil::jobs::run $jobs -workers $workers -label "$label capacitance"]

    # Keep the largest of each edge
    set found [dict create]
    foreach {case job} $plan {
        set figures [capacitance_figures $case $corner [dict get $results [dict get $job key]]]
        foreach edge {rise fall slew_rise slew_fall swing_rise swing_fall} {
            set pin [list [dict get $case cell] [dict get $case related] $edge]
            dict lappend found $pin [dict get $case side] [dict get $figures $edge]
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

# Size a capacitance run's windows and step
# Each edge's window holds the source's edge and capacitance_settle ns, which the settled
# measures prove; the step is step_fraction of the source's slew.
proc ::broscil::char::capacitance_window {slew} {
    variable capacitance_settle
    set shape [::broscil::driver_waveform]
    set first [expr {[::broscil::waveform::duration $shape $slew rise] + $capacitance_settle}]
    set second [expr {[::broscil::waveform::duration $shape $slew fall] + $capacitance_settle}]
    return [dict create t0 0.02 first $first second $second step [expr {$slew / [::broscil::get_var step_fraction]}]]
}

# Turn one capacitance run into figures
# Capacitance in pF: each edge's charge from the window's start to where the output
# crosses its delay threshold, over the pin's swing by then; the charge between the slew
# thresholds over that share of the swing; and the whole edge's charge, from the window's
# start to its end, over the whole swing. v(charge) is the charge in pC. The pin and the
# output must end each window within settle_share of their rails.
proc ::broscil::char::capacitance_figures {case corner results} {
    variable capacitance_measures
    set vdd [dict get $corner voltage]
    set where "[dict get $case cell] pin [dict get $case related], side {[dict get $case side]}"
    foreach name $capacitance_measures {
        if {![dict exists $results $name] || ![::broscil::is_number [dict get $results $name]]} {
            ::broscil::fail "$where: the capacitance run has no number for $name" MEASURE
        }
        set value($name) [dict get $results $name]
    }

    # Check the pin and the output reached their rails
    # The pin rises in window 1 and falls in window 2; the output follows the arc's sense.
    set output_high [expr {[dict get $case sense] eq "positive"}]
    foreach edge {1 2} pin_rail [list $vdd 0.0] output_rail [list [expr {$output_high ? $vdd : 0.0}] [expr {$output_high ? 0.0 : $vdd}]] {
        foreach {node level rail} [list pin $value(pin_$edge) $pin_rail output $value(level_$edge) $output_rail] {
            if {abs($level - $rail) > [::broscil::get_var settle_share] * $vdd} {
                ::broscil::fail "$where: capacitance window $edge ends with the $node at [format %.4g $level] V, short of its rail at $rail V" MEASURE
            }
        }
    }

    # Check the pin had moved when the output crossed
    foreach edge {1 2} swing [list $value(held_1) [expr {$vdd - $value(held_2)}]] {
        if {$swing <= 0} {
            ::broscil::fail "$where: the output crosses its delay threshold in window $edge before the pin has moved" MEASURE
        }
    }

    # Turn each edge's charge into capacitance
    set rise_share [expr {[::broscil::get_var slew_upper_rise] - [::broscil::get_var slew_lower_rise]}]
    set fall_share [expr {[::broscil::get_var slew_upper_fall] - [::broscil::get_var slew_lower_fall]}]
    set figures [dict create \
        rise [expr {($value(output_1) - $value(start_1)) / $value(held_1)}] \
        fall [expr {($value(start_2) - $value(output_2)) / ($vdd - $value(held_2))}] \
        slew_rise [expr {($value(upper_1) - $value(lower_1)) / ($rise_share * $vdd)}] \
        slew_fall [expr {($value(upper_2) - $value(lower_2)) / ($fall_share * $vdd)}] \
        swing_rise [expr {($value(end_1) - $value(start_1)) / $vdd}] \
        swing_fall [expr {($value(start_2) - $value(end_2)) / $vdd}]]
    dict for {name capacitance} $figures {
        if {$capacitance <= 0} {
            ::broscil::fail "$where: pin capacitance $name is [format %.4g $capacitance] pF, not positive" MEASURE
        }
    }
    return $figures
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
