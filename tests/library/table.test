# Table interpolation, refinement rule and worst side state

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# A table whose four corners all differ, rows by index_1
set index_1 {1.0 2.0 4.0}
set index_2 {10.0 20.0 50.0}
set values {{1.0 2.0 5.0} {3.0 7.0 11.0} {4.0 13.0 30.0}}

test interpolate-1.1 {on a grid point} -body {
    ::broscil::table::lookup $index_1 $index_2 $values 2.0 20.0
} -match near -result {7.0 1e-12}

test interpolate-1.2 {off the grid in both axes, first interval} -body {
    # u = 0.5 between 1 and 2, v = 0.25 between 10 and 20
    # 0.375*1 + 0.125*2 + 0.375*3 + 0.125*7 = 2.625
    ::broscil::table::lookup $index_1 $index_2 $values 1.5 12.5
} -match near -result {2.625 1e-12}

test interpolate-1.3 {off the grid in both axes, last interval} -body {
    # u = 0.75 between 2 and 4, v = 0.5 between 20 and 50
    # 0.125*7 + 0.125*11 + 0.375*13 + 0.375*30 = 18.375
    ::broscil::table::lookup $index_1 $index_2 $values 3.5 35.0
} -match near -result {18.375 1e-12}

test interpolate-1.4 {on the last corner} -body {
    ::broscil::table::lookup $index_1 $index_2 $values 4.0 50.0
} -match near -result {30.0 1e-12}

test interpolate-1.5 {just past the last load index fails} -body {
    ::broscil::table::lookup $index_1 $index_2 $values 3.0 50.01
} -returnCodes error -match glob -result {*50.01 lies outside the index 10.0 to 50.0*}

test interpolate-1.6 {just below the first slew index fails} -body {
    ::broscil::table::lookup $index_1 $index_2 $values 0.99 20.0
} -returnCodes error -match glob -result {*0.99 lies outside the index 1.0 to 4.0*}

test interpolate-1.7 {a table with a short row fails} -body {
    ::broscil::table::lookup $index_1 $index_2 {{1 2 3} {4 5} {6 7 8}} 2.0 20.0
} -returnCodes error -match glob -result {*a row of 2 values for 3 index_2 values*}

test refine-1.1 {just past 2 % gains a point} -body {
    # 0.1 ns simulated: the bound is 2 ps, larger than 1 ps
    ::broscil::table::needs_point 0.1 [expr {0.1 - 0.00201}]
} -result 1

test refine-1.2 {just inside 2 % gains nothing} -body {
    ::broscil::table::needs_point 0.1 [expr {0.1 - 0.00199}]
} -result 0

test refine-1.3 {just past 1 ps gains a point} -body {
    # 0.02 ns simulated: 2 % is 0.4 ps, so 1 ps is the bound
    ::broscil::table::needs_point 0.02 [expr {0.02 + 0.00101}]
} -result 1

test refine-1.4 {just inside 1 ps gains nothing} -body {
    ::broscil::table::needs_point 0.02 [expr {0.02 + 0.00099}]
} -result 0

test refine-1.5 {a garbled value fails} -body {
    ::broscil::table::needs_point 0.02 failed
} -returnCodes error -match glob -result {*'failed' is not a number*}

test worst-1.1 {the slower side state picked, slower first} -body {
    ::broscil::table::worst {{A 0} 0.31 {A 1} 0.27}
} -result {{A 0} 0.31}

test worst-1.2 {the slower side state picked, slower last} -body {
    ::broscil::table::worst {{A 1} 0.27 {A 0} 0.31}
} -result {{A 0} 0.31}

test worst-1.3 {an empty side state of a one-input cell} -body {
    ::broscil::table::worst {{} 0.12}
} -result {{} 0.12}

test worst-1.4 {a garbled figure fails} -body {
    ::broscil::table::worst {{A 1} 0.27 {A 0} nan}
} -returnCodes error -match glob -result {*has 'nan', not a number*}

test worst-1.5 {a list with no figure fails} -body {
    ::broscil::table::worst {{A 1}}
} -returnCodes error -match glob -result {*not a list of states and values*}

# Build a synthetic arc of one side state
# Its delay curves in slew and is straight in load unless a formula in slew and load is given.
proc synthetic_arc {index_1 index_2 {formula {0.01 + 0.5 * $slew * $slew + 2.0 * $load}}} {
    set id [list test_corner test_cell Y A]
    array unset ::broscil::char::points
    set grid [dict create index_1 $index_1 index_2 $index_2 capped {}]
    foreach point [concat [::broscil::char::grid_points $grid] [::broscil::char::candidate_points $grid]] {
        lassign $point slew load
        set delay [expr $formula]
        set job [list synthetic $slew $load]
        set ::broscil::char::figures_of($job) [dict create \
            delay_rise $delay delay_fall $delay transition_rise $delay transition_fall $delay \
            energy_rise 0.001 energy_fall 0.001]
        set ::broscil::char::points([list $id $slew $load]) [list {} $job]
    }
    return [list [dict create id $id sides [list [dict create side {} sense negative]]] $grid]
}

# Build a synthetic arc of two side states
# State {B 0} curves in slew, state {B 1} is straight and larger everywhere, so the default
# table, each entry's largest, is straight. Order curved_first lists {B 0} first.
proc two_state_arc {index_1 index_2 order} {
    set id [list test_corner test_cell Y A]
    array unset ::broscil::char::points
    set grid [dict create index_1 $index_1 index_2 $index_2 capped {}]
    set sides [list [dict create side {B 0} sense negative] [dict create side {B 1} sense negative]]
    if {$order ne "curved_first"} {
        set sides [lreverse $sides]
    }
    foreach point [concat [::broscil::char::grid_points $grid] [::broscil::char::candidate_points $grid]] {
        lassign $point slew load
        set entries {}
        foreach side $sides {
            set state [dict get $side side]
            set delay [expr {$state eq {B 0} ? 0.01 + 0.1 * $slew * $slew : 1.0 + 0.1 * $slew + 2.0 * $load}]
            set job [list synthetic $state $slew $load]
            set ::broscil::char::figures_of($job) [dict create \
                delay_rise $delay delay_fall $delay transition_rise $delay transition_fall $delay \
                energy_rise 0.001 energy_fall 0.001]
            lappend entries $state $job
        }
        set ::broscil::char::points([list $id $slew $load]) $entries
    }
    return [list [dict create id $id sides $sides] $grid]
}

puts "table.test: refinement on synthetic arcs, geometric midpoints"

test refine-2.1 {a curve in slew splits only the slew axis, at geometric midpoints} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.01 0.1}] arc grid
    set refined [::broscil::char::refine $arc $grid {14 14}]
    list [dict get $refined index_1] [dict get $refined index_2] [dict get $refined capped]
} -result {{0.1 0.316228 1.0 1.41421 2.0} {0.01 0.1} {}}

test refine-2.2 {a grid at the cap is marked capped} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.01 0.1}] arc grid
    set refined [::broscil::char::refine $arc $grid {3 14}]
    list [dict get $refined index_1] [dict get $refined capped]
} -result {{0.1 1.0 2.0} index_1}

test refine-2.3 {a grid one point under the cap gains one geometric midpoint and is capped} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.01 0.1}] arc grid
    set refined [::broscil::char::refine $arc $grid {4 14}]
    list [dict get $refined index_1] [dict get $refined capped]
} -result {{0.1 0.316228 1.0 2.0} index_1}

test refine-2.4 {a straight table gains nothing} -body {
    lassign [synthetic_arc {0.001 0.002} {0.01 0.1}] arc grid
    set refined [::broscil::char::refine $arc $grid {14 14}]
    list [dict get $refined index_1] [dict get $refined index_2]
} -result {{0.001 0.002} {0.01 0.1}}

test refine-2.5 {a side state's curve splits the slew axis under a straight default, curved state first} -body {
    lassign [two_state_arc {0.1 1.0 2.0} {0.01 0.1} curved_first] arc grid
    set refined [::broscil::char::refine $arc $grid {14 14}]
    list [dict get $refined index_1] [dict get $refined index_2]
} -result {{0.1 0.316228 1.0 1.41421 2.0} {0.01 0.1}}

test refine-2.6 {a side state's curve splits the slew axis under a straight default, curved state last} -body {
    lassign [two_state_arc {0.1 1.0 2.0} {0.01 0.1} curved_last] arc grid
    set refined [::broscil::char::refine $arc $grid {14 14}]
    list [dict get $refined index_1] [dict get $refined index_2]
} -result {{0.1 0.316228 1.0 1.41421 2.0} {0.01 0.1}}

test refine-2.7 {the same points seen as one side state check the straight default alone and gain nothing} -body {
    lassign [two_state_arc {0.1 1.0 2.0} {0.01 0.1} curved_last] arc grid
    set refined [::broscil::char::refine [dict replace $arc sides [lrange [dict get $arc sides] 0 0]] $grid {14 14}]
    list [dict get $refined index_1] [dict get $refined index_2]
} -result {{0.1 1.0 2.0} {0.01 0.1}}

test refine-2.8 {limits apply index_1 first: 4 slews and 5 loads} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.1 1.0 2.0} {0.01 + 0.5 * $slew * $slew + 0.5 * $load * $load}] arc grid
    set refined [::broscil::char::refine $arc $grid {4 5}]
    list [llength [dict get $refined index_1]] [llength [dict get $refined index_2]] [dict get $refined capped]
} -result {4 5 index_1}

test refine-2.9 {limits apply index_1 first: 5 slews and 4 loads} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.1 1.0 2.0} {0.01 + 0.5 * $slew * $slew + 0.5 * $load * $load}] arc grid
    set refined [::broscil::char::refine $arc $grid {5 4}]
    list [llength [dict get $refined index_1]] [llength [dict get $refined index_2]] [dict get $refined capped]
} -result {5 4 index_2}

test refine-2.10 {a single limit, the old call, fails} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.01 0.1}] arc grid
    ::broscil::char::refine $arc $grid 14
} -returnCodes error -match glob -result {*limit*}

test refine-2.11 {a garbled limit fails} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.01 0.1}] arc grid
    ::broscil::char::refine $arc $grid {many 14}
} -returnCodes error -match glob -result {*many*}

test refine-2.12 {an arc without sides fails} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.01 0.1}] arc grid
    ::broscil::char::refine [dict remove $arc sides] $grid {14 14}
} -returnCodes error -match glob -result {*sides*}

# Set the variables that the window reads
foreach {name value} {slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8
        settle_constants 10 step_fraction 50} {
    ::broscil::set_var $name $value
}
::broscil::set_driver_waveform window_test -shares {0 0.2 0.8 1} -times {0 0.5 1.5 2.5}
set case [dict create cell test_cell related A output Y side {} sense negative]

# Set an estimate at one slew below the point's
set ::broscil::char::estimates($case) [dict create loads {0.001 0.3} slews [list [dict create slew 0.05 \
    transition_rise {0.02 1.2} transition_fall {0.01 0.9} delay_rise {0.03 0.63} delay_fall {0.02 0.42}]]]

puts "table.test: windows from the estimate at 0.05 ns"

test window-1.1 {the falling output's slew and delay are interpolated in load; the window now holds the delay} -body {
    # load 0.1505 pF is halfway: fall slew 0.455 ns, fall delay 0.22 ns; the input edge lasts 2.5 slews
    dict get [::broscil::char::window $case 0.1 0.1505] first
} -match near -result [list [expr {0.25 + 0.22 + 10 * 0.455 / log(4.0)}] 1e-9]

test window-1.2 {the rising output's slew and delay set the second window; the window now holds the delay} -body {
    # rise slew 0.61 ns, rise delay 0.33 ns
    dict get [::broscil::char::window $case 0.1 0.1505] second
} -match near -result [list [expr {0.25 + 0.33 + 10 * 0.61 / log(4.0)}] 1e-9]

test window-1.3 {the step follows the faster output edge; the input ramp no longer sets it} -body {
    # the falling output's 0.455 ns slew is a 0.758 ns ramp; the input's 0.1667 ns ramp is ignored
    dict get [::broscil::char::window $case 0.1 0.1505] step
} -match near -result [list [expr {0.455 / 0.6 / 50}] 1e-9]

test window-1.4 {a load past the estimate's range fails} -body {
    ::broscil::char::window $case 0.1 0.31
} -returnCodes error -match glob -result {*load 0.31 pF lies outside the estimate's 0.001 to 0.3 pF}

test median-1.1 {an odd count, unsorted} -body {
    ::broscil::median {7.5 1.0 3.0}
} -result 3.0

test median-1.2 {an even count, unsorted} -body {
    ::broscil::median {4.0 1.0 3.0 2.0}
} -result 2.5

test median-1.3 {an empty list fails} -body {
    ::broscil::median {}
} -returnCodes error -result {median of an empty list}

test refine-3.1 {at the cap the interval of the largest miss splits first, top interval worst} -body {
    # The delay bends only above 1 ns, so the top interval misses most; one point is left.
    lassign [synthetic_arc {0.1 0.2 1.0 4.0} {0.01 0.1} {0.01 + 0.01 * $slew + ($slew > 1.0 ? 0.3 * ($slew - 1.0) ** 2 : 0.0) + (abs($slew - 0.141421) < 1e-4 ? 0.003 : 0.0)}] arc grid
    set refined [::broscil::char::refine $arc $grid {5 14}]
    list [dict get $refined index_1] [dict get $refined capped]
} -result {{0.1 0.2 1.0 2 4.0} index_1}

test refine-3.2 {at the cap the interval of the largest miss splits first, bottom interval worst} -body {
    # The same small bend at 0.14 ns, now larger than the top interval's, wins the one point.
    lassign [synthetic_arc {0.1 0.2 1.0 4.0} {0.01 0.1} {0.01 + 0.01 * $slew + ($slew > 1.0 ? 0.001 * ($slew - 1.0) ** 2 : 0.0) + (abs($slew - 0.141421) < 1e-4 ? 0.003 : 0.0)}] arc grid
    set refined [::broscil::char::refine $arc $grid {5 14}]
    list [dict get $refined index_1] [dict get $refined capped]
} -result {{0.1 0.141421 0.2 1.0 4.0} index_1}

test refine-3.3 {refinement keeps the grid's starting indexes for the report's split} -body {
    lassign [synthetic_arc {0.1 1.0 2.0} {0.01 0.1}] arc grid
    dict set grid start_index_1 {0.1 1.0 2.0}
    set refined [::broscil::char::refine $arc $grid {14 14}]
    list [dict get $refined start_index_1] [expr {[llength [dict get $refined index_1]] > 3}]
} -result {{0.1 1.0 2.0} 1}

cleanupTests
