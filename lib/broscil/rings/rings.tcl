# Rings: wire-loaded ring oscillators simulated short and predicted long

namespace eval ::broscil {
    namespace export ring_figures predict_ring simulate_rings
}

namespace eval ::broscil::rings {
    # Name each cell's ring pin and its tied inputs (the plan's cell table)
    # sg13g2_mux2_1 holds A1 low beside S, so that its tied state is one of the Liberty's.
    variable ring_pins {
        sg13g2_inv_1   {A {}}
        sg13g2_nand2_2 {A {B 1}}
        sg13g2_nor2_1  {A {B 0}}
        sg13g2_a21oi_1 {A1 {A2 1 B1 0}}
        sg13g2_mux2_1  {A0 {A1 0 S 0}}
        sg13g2_buf_4   {A {}}
    }

    # Name the enable NAND: its ring input and its enable input
    variable enable {sg13g2_nand2_2 A B}

    # Set the ring's counts
    # A ring runs settling_periods whole periods before the measured ones; its window holds
    # them all at guard times the estimated period, so that a ring up to guard times slower
    # than its estimate still ends its count, and a ring further off stops the step.
    variable stages 11
    variable settling_periods 1
    variable measured_periods 2
    variable guard 3.0

    # Set the step: the plan's bound is a 400th of the estimated period
    # The rule takes an 800th: at a 400th, halving the step moved f and IA by 0.035 to
    # 0.049 %, too close to the 0.05 % bound (sg13g2_inv_1 at typ_1p20V_25C, structures
    # 0, 1 and 5). No step exceeds a 20th of the fastest estimated stage transition either:
    # sg13g2_buf_4 on structure 1's lumped load, at 10 steps a transition, ran 0.8 % fast.
    variable largest_step 400
    variable steps_a_period 800
    variable steps_a_transition 20

    # Set the load models
    variable models {full pi lumped}

    # Set the prediction
    variable predicted_stages 51
}

# Return a cell's ring case
# The arc from the ring pin with the side inputs tied as in the cell table.
proc ::broscil::rings::ring_case {cell_name} {
    variable ring_pins
    if {![dict exists $ring_pins $cell_name]} {
        ::broscil::fail "simulate_rings: $cell_name has no ring pin in the cell table" RINGS
    }
    lassign [dict get $ring_pins $cell_name] pin ties
    return [case_of $cell_name $pin $ties]
}

# Return the enable NAND's case: the ring input, the enable high
proc ::broscil::rings::enable_case {} {
    variable enable
    lassign $enable cell_name pin enable_pin
    return [case_of $cell_name $pin [list $enable_pin 1]]
}

# Find the characterised case of a pin with its other inputs tied
proc ::broscil::rings::case_of {cell_name pin ties} {
    set arc [::broscil::netlist::arc_of $cell_name $pin]
    dict set arc cell $cell_name
    foreach case [::broscil::char::cases $arc] {
        if {[lsort -stride 2 [dict get $case side]] eq [lsort -stride 2 $ties]} {
            return $case
        }
    }
    ::broscil::fail "simulate_rings: $cell_name $pin with {$ties} tied is no state in which $pin moves the output" RINGS
}

# Tell whether a case inverts
proc ::broscil::rings::inverts {case} {
    return [expr {[dict get $case sense] eq "negative"}]
}

# List a ring's stage cases, the enable NAND first
proc ::broscil::rings::stage_cases {case count} {
    set cases [list [enable_case]]
    for {set index 1} {$index < $count} {incr index} {
        lappend cases $case
    }
    return $cases
}

# Write one stage of the ring
# The stage's supply and its tied inputs are on its own node supply_K; the enable NAND's
# enable input is on node enable.
proc ::broscil::rings::stage_line {index case input output} {
    set cell_name [dict get $case cell]
    set supply supply_$index
    set nodes [dict create [dict get $case related] $input [dict get $case output] $output VDD $supply VSS VSS]
    foreach {pin value} [dict get $case side] {
        dict set nodes $pin [expr {$index == 0 ? "enable" : ($value ? $supply : "VSS")}]
    }
    return "xstage_$index [join [::broscil::netlist::port_nodes $cell_name $nodes]] $cell_name"
}

# Write a stage's load as the body of subcircuit wire (drive, far)
# full: the SPEF's network without its load pin; pi: the net's own pi, near capacitor at
# the driver; lumped: the net's total C at the driver; none: a short (structure 0 only).
proc ::broscil::rings::load_text {model wire} {
    if {[dict get $wire direct]} {
        if {$model ne "none"} {
            ::broscil::fail "simulate_rings: structure 0 has no wire, so its only load model is none, not $model" RINGS
        }
        return "vshort drive far 0"
    }
    set net [dict get $wire net]
    switch -- $model {
        full {
            set load_pin [lindex [dict keys [dict get $net pins]] 1]
            lassign [::broscil::netlist::network_load $net [dict create $load_pin 0.0]] text load_nodes
            set lines [lsearch -all -inline -not -glob [split $text \n] cpin_*]
            lappend lines "vfar [dict get $load_nodes $load_pin] far 0"
            return [join $lines \n]
        }
        pi {
            set model [dict get [::broscil::reduce::net $net] pi]
            if {[dict get $model lumped]} {
                return "cnear drive 0 [format %.9ge-15 [dict get $model near]]\nvfar drive far 0"
            }
            return [join [list "cnear drive 0 [format %.9ge-15 [dict get $model near]]" \
                "rpi drive far [format %.9g [dict get $model resistance]]" \
                "cfar far 0 [format %.9ge-15 [dict get $model far]]"] \n]
        }
        lumped {
            set total [dict get [::broscil::reduce::net $net] moments y1]
            return "ctotal drive 0 [format %.9ge-15 $total]\nvfar drive far 0"
        }
        none {
            ::broscil::fail "simulate_rings: a structure with a wire has no load model none" RINGS
        }
        default {
            ::broscil::fail "simulate_rings: unknown load model '$model'; use full, pi, lumped or none" RINGS
        }
    }
}

# Return the step for an estimated period and fastest transition
proc ::broscil::rings::step_for {period transition divisor} {
    variable steps_a_period
    variable steps_a_transition
    return [expr {min($period / $steps_a_period, $transition / $steps_a_transition) / $divisor}]
}

# Check a step against a period
# The step is at most a 400th of the period (design review DR-5): of the estimate when
# the deck is built, and of the measured period after the run, since the guard lets a
# ring run up to three times faster than its estimate.
proc ::broscil::rings::check_step {step period {which estimated} {where ""}} {
    variable largest_step
    if {!($step > 0) || $step > $period / $largest_step * (1.0 + 1e-9)} {
        ::broscil::fail "simulate_rings: [expr {$where eq "" ? "" : "ring $where: "}]a step of [format %.6g $step] ns is more than a ${largest_step}th of the $which period [format %.6g $period] ns" RINGS
    }
}

# Return the net of a load model
# The pi and the lumped C as nets between the record's driver and load pins, so that the
# estimate reads each model as the ring holds it.
proc ::broscil::rings::model_net {model wire} {
    set net [dict get $wire net]
    if {$model in {full none}} {
        return $net
    }
    lassign [dict keys [dict get $net pins]] driver load
    set reduced [::broscil::reduce::net $net]
    if {$model eq "lumped" || [dict get $reduced pi lumped]} {
        set total [dict get $reduced moments y1]
        return [dict replace $net caps [list [list $driver $total]] resistors [list [list $driver $load 0]]]
    }
    set pi [dict get $reduced pi]
    return [dict replace $net caps [list [list $driver [dict get $pi near]] [list $load [dict get $pi far]]] \
        resistors [list [list $driver $load [dict get $pi resistance]]]]
}

# Estimate a ring's period from the Liberty
# Each stage's table delay at its Ceff and input slew plus its wire's Elmore delay, since
# the driver's R times C alone is 5 to 11 times low (design review RV-2). Slews go round
# the ring three times from the first index at the total C; Ceff is then taken once for
# each kind of stage at the slews reached, and the slews go round three more times. Each
# far-end slew is the table's transition widened by ln 4 times the Elmore delay. The
# estimate only sizes the window and the step, so a slew past a table's index is held at
# its end here; the measured slews are checked against the tables after the run. Returns
# the period and the fastest stage transition in ns, and each stage's Ceff and total C of
# each output edge in fF.
proc ::broscil::rings::estimate {library cases net pins name} {
    set count [llength $cases]
    set load_pin [lindex [dict keys [dict get $net pins]] 1]

    # Reduce each stage's load with the next input's capacitance
    # Stages of one cell driving one pin share their load, driver and Ceff.
    set stages {}
    set shared [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set case [lindex $cases $index]
        set next [lindex $cases [expr {($index + 1) % $count}]]
        set key [list [dict get $case cell] [dict get $case related] [dict get $next cell] [dict get $next related]]
        if {![dict exists $shared $key]} {
            set entry [dict create case $case]
            foreach edge {rise fall} {
                set pin [dict get $pins [dict get $next cell] [dict get $next related] $edge]
                set reduced [::broscil::reduce::net $net [list $load_pin $pin]]
                set model [dict get $reduced pi]
                set total [expr {[dict get $model near] + [dict get $model far]}]
                dict set entry $edge driver [::broscil::reduce::driver $library [dict get $case cell] [dict get $case output] [dict get $case related] $edge]
                dict set entry $edge model $model
                dict set entry $edge total $total
                dict set entry $edge ceff $total
                dict set entry $edge elmore [expr {1e-3 * [dict get $reduced moments elmore $load_pin]}]
            }
            dict set shared $key $entry
        }
        lappend stages $key
    }

    # Go round the ring: three laps at the total C, then Ceff, then three laps at Ceff
    set slew [dict create]
    foreach edge {rise fall} {
        dict set slew $edge [lindex [dict get $shared [lindex $stages 0] $edge driver transition index_1] 0]
    }
    foreach pass {total ceff} {
        if {$pass eq "ceff"} {
            dict for {key entry} $shared {
                foreach edge {rise fall} {
                    set figures [::broscil::reduce::ceff "$name [lindex $key 0] $edge" [dict get $entry $edge model] \
                        [dict get $entry $edge driver] [dict get $entry $edge slew]]
                    dict set shared $key $edge ceff [dict get $figures ceff]
                }
            }
        }
        for {set lap 0} {$lap < 3} {incr lap} {
            set period 0.0
            set fastest inf
            set loads {}
            foreach key $stages {
                set entry [dict get $shared $key]
                set next_slew [dict create]
                set stage_loads [dict create]
                foreach edge {rise fall} {
                    set input_edge [expr {[inverts [dict get $entry case]] ? [opposite $edge] : $edge}]
                    set driver [dict get $entry $edge driver]
                    set index_1 [dict get $driver transition index_1]
                    set input_slew [expr {min(max([dict get $slew $input_edge], [lindex $index_1 0]), [lindex $index_1 end])}]
                    dict set shared $key $edge slew $input_slew
                    set load [expr {1e-3 * [dict get $entry $edge ceff]}]
                    set delay [::broscil::reduce::read_table [dict get $driver delay] $input_slew $load "$name delay"]
                    set transition [::broscil::reduce::read_table [dict get $driver transition] $input_slew $load "$name transition"]
                    set elmore [dict get $entry $edge elmore]
                    set period [expr {$period + $delay + $elmore}]
                    set fastest [expr {min($fastest, $transition)}]
                    dict set next_slew $edge [expr {hypot($transition, log(4.0) * $elmore)}]
                    dict set stage_loads $edge [dict create ceff [dict get $entry $edge ceff] total [dict get $entry $edge total]]
                }
                set slew $next_slew
                lappend loads $stage_loads
            }
        }
    }
    if {!($period > 0)} {
        ::broscil::fail "simulate_rings: $name has an estimated period of [format %.6g $period] ns" RINGS
    }
    return [dict create period $period transition $fastest loads $loads]
}

# Return the other edge
proc ::broscil::rings::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# List the ring's nodes in the order an edge passes them
# From the output of the enable NAND to the far end that feeds it, each with its stage and
# whether it is a driver pin (near) or a far end.
proc ::broscil::rings::walk_nodes {count} {
    set nodes {}
    for {set index 0} {$index < $count} {incr index} {
        lappend nodes [list near_$index $index near] [list far_$index $index far]
    }
    return $nodes
}

# Write the measurement commands
# The reference node is the far end that feeds the enable NAND. Its rising mid-level
# crossings after settling bound the measured periods; each stage's charge is its supply's
# integral over them. An edge is then followed node by node round the ring twice from the
# first of those crossings, each node's crossing sought from just before the one before
# it, so that every stage gives both edges: the mid-level time, and the lower and upper
# slew levels sought from half a period before it. Returns the lines and the names printed.
proc ::broscil::rings::measure_lines {cases vdd lower upper} {
    variable settling_periods
    variable measured_periods
    set count [llength $cases]
    set reference far_[expr {$count - 1}]
    set mid [format %.9g [expr {0.5 * $vdd}]]
    set low [format %.9g [expr {$lower * $vdd}]]
    set high [format %.9g [expr {$upper * $vdd}]]
    set lines {}
    set names {}

    # Bound the measured periods
    set first [expr {$settling_periods + 1}]
    set last [expr {$settling_periods + $measured_periods + 1}]
    for {set crossing $first} {$crossing <= $last} {incr crossing} {
        lappend lines "meas tran m_cross_$crossing when v($reference)=$mid rise=$crossing"
        lappend lines "let cross_$crossing = m_cross_$crossing"
        lappend names cross_$crossing
    }
    lappend lines "let period_mean = (m_cross_$last - m_cross_$first) / $measured_periods"

    # Integrate each stage's supply over the measured periods
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "meas tran m_supply_$index integ i(vstage_$index) from=\$&m_cross_$first to=\$&m_cross_$last"
        lappend lines "let charge_$index = -m_supply_$index"
        lappend names charge_$index
    }

    # Follow an edge round the ring twice
    set previous m_cross_$first
    set step 0
    foreach entry [walk $cases] {
        lassign $entry name index kind direction
        set tag walk_$step
        lappend lines "let t_$tag = $previous - period_mean / 100"
        lappend lines "meas tran m_$tag when v($name)=$mid $direction=1 td=\$&t_$tag"
        lappend lines "let s_$tag = m_$tag - period_mean / 2"
        foreach {label level} [list lower $low upper $high] {
            lappend lines "meas tran m_${tag}_$label when v($name)=$level $direction=1 td=\$&s_$tag"
        }
        lappend lines "let ${tag}_mid = m_$tag" "let ${tag}_lower = m_${tag}_lower" "let ${tag}_upper = m_${tag}_upper"
        lappend names ${tag}_mid ${tag}_lower ${tag}_upper
        set previous m_$tag
        incr step
    }
    lappend lines "print [join $names]"
    return [list $lines $names]
}

# Write the transient that runs a period at a time
# It stops at the end of each estimated period and goes on while the reference node has
# risen fewer than the periods' count of times and the window has room. The rises are
# counted as steps of the node's level above mid-swing from one saved point to the next.
proc ::broscil::rings::oscillation_lines {count vdd step tstop start period periods} {
    set reference far_[expr {$count - 1}]
    set mid [format %.9g [expr {0.5 * $vdd}]]
    set chunks [expr {int(ceil(($tstop - $start) / $period))}]
    set counting [list "let above = v($reference) gt $mid" "let points = length(above)" "let last_point = points - 1" \
        "let next_last = points - 2" "let rises = mean((above\[1,\$&last_point\] - above\[0,\$&next_last\]) gt 0.5) * (points - 1)"]
    set lines [list "stop when time > [::broscil::decks::seconds [expr {$start + $period}]]" \
        "tran [::broscil::decks::seconds $step] [::broscil::decks::seconds $tstop] 0 [::broscil::decks::seconds $step]" \
        "let chunk = 1"]
    lappend lines {*}$counting
    lappend lines "while rises lt $periods and chunk lt $chunks" "  let chunk = chunk + 1" \
        "  let chunk_end = [::broscil::decks::seconds $start] + chunk * [::broscil::decks::seconds $period]" \
        "  delete all" "  stop when time > \$&chunk_end" "  resume"
    lappend lines {*}[lmap line $counting {string cat "  " $line}]
    lappend lines "end" "delete all"
    return $lines
}

# Write the quiescent current commands
# Each stage's supply current at the operating point, enable low.
proc ::broscil::rings::quiescent_lines {count} {
    set lines {}
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "let quiescent_$index = -i(vstage_$index)"
        lappend names quiescent_$index
    }
    lappend lines "print [join $names]"
    return [list $lines $names]
}

# Build one ring deck
# Returns the deck and the names it prints. Times in ns.
proc ::broscil::rings::deck {case structure model wire corner estimate {divisor 1}} {
    variable settling_periods
    variable measured_periods
    variable guard
    set count [expr {[dict exists $case stages] ? [dict get $case stages] : $::broscil::rings::stages}]
    set cases [stage_cases $case $count]
    set vdd [dict get $corner voltage]

    # Size the window and the step
    set period [dict get $estimate period]
    set step [step_for $period [dict get $estimate transition] $divisor]
    check_step [expr {$step * $divisor}] $period
    set enable 0.01
    set edge [expr {max(0.001, $period / 1000.0)}]
    set periods [expr {$settling_periods + $measured_periods + 1}]
    set tstop [expr {$enable + $edge + ($guard * $periods + 0.5) * $period}]

    # Chain the stages
    set supplies {}
    set stages {}
    set saved {}
    for {set index 0} {$index < $count} {incr index} {
        set input far_[expr {($index + $count - 1) % $count}]
        lappend supplies "vstage_$index supply_$index 0 {vdd}"
        lappend stages [stage_line $index [lindex $cases $index] $input near_$index] "xwire_$index near_$index far_$index wire"
        lappend saved v(near_$index) v(far_$index) i(vstage_$index)
    }

    # Guide the operating point to the ring's levels
    # Without it, sg13g2_nor2_1 on structure 23 at fast_1p32V_m40C settled with its last
    # stage's output at 2 mV and 193 uA through it.
    set levels [dict get [quiet_states $cases] outputs]
    set nodesets [lmap index [lsort -integer [dict keys $levels]] {
        set volts [expr {[dict get $levels $index] ? $vdd : 0}]
        string cat "v(near_$index)=$volts v(far_$index)=$volts"
    }]

    # Measure
    lassign [quiescent_lines $count] quiescent quiescent_names
    lassign [measure_lines $cases $vdd [::broscil::get_var slew_lower_rise] [::broscil::get_var slew_upper_rise]] measures names

    set netlists [list [dict get [::broscil::cell [dict get [lindex $cases 0] cell]] netlist_text]]
    if {[dict get $case cell] ne [dict get [lindex $cases 0] cell]} {
        lappend netlists [dict get [::broscil::cell [dict get $case cell]] netlist_text]
    }
    set oscillation [oscillation_lines $count $vdd $step $tstop [expr {$enable + $edge}] $period $periods]
    set mapping [dict create STAGES_COUNT $count CELL [dict get $case cell] PIN [dict get $case related] \
        SIDE [expr {[llength [dict get $case side]] ? [dict get $case side] : "none"}] STRUCTURE $structure \
        LOAD $model PROCESS [dict get $corner process] TEMPERATURE [dict get $corner temperature] \
        NETLISTS [join $netlists \n] WIRE [load_text $model $wire] VDD $vdd \
        ENABLE [::broscil::decks::seconds $enable] ENABLE_TOP [::broscil::decks::seconds [expr {$enable + $edge}]] \
        SUPPLIES [join $supplies \n] NODESETS ".nodeset [join $nodesets]" STAGES [join $stages \n] PERIODS $periods \
        QUIESCENT [join $quiescent \n] SAVED [join $saved] STEP [::broscil::decks::seconds $step] \
        OSCILLATION [join $oscillation \n] MEASURES [join $measures \n]]
    return [list [::broscil::decks::fill rings/ring.sp $mapping] [concat $quiescent_names $names] $step]
}

# Plan the walk of an edge round the ring twice
# Returns each step's node, stage, kind and the direction in which it crosses, starting
# from a rising edge on the far end that feeds the enable NAND.
proc ::broscil::rings::walk {cases} {
    set count [llength $cases]
    set direction rise
    set steps {}
    foreach lap {1 2} {
        foreach node [walk_nodes $count] {
            lassign $node name index kind
            if {$kind eq "near" && [inverts [lindex $cases $index]]} {
                set direction [opposite $direction]
            }
            lappend steps [list $name $index $kind $direction]
        }
    }
    return $steps
}

# Read one printed figure
proc ::broscil::rings::value {values name where} {
    if {![dict exists $values $name] || ![::broscil::is_number [dict get $values $name]]} {
        ::broscil::fail "simulate_rings: ring $where has no number for $name" RINGS
    }
    return [dict get $values $name]
}

# Turn a ring's printed figures into its figures
# Times in ns, charge in fC a period, currents in uA. Every stage gives its delay from
# its input pin to its far end and to its own output pin, and the slews at its input,
# output pin and far end, each by its output's edge. The walk must come back to the next
# rising crossing of the reference node, which proves that no crossing was skipped.
proc ::broscil::ring_figures {values cases where} {
    set count [llength $cases]
    set first [expr {$rings::settling_periods + 1}]
    set last [expr {$rings::settling_periods + $rings::measured_periods + 1}]

    # Take the periods
    set crossings {}
    for {set crossing $first} {$crossing <= $last} {incr crossing} {
        lappend crossings [expr {1e9 * [rings::value $values cross_$crossing $where]}]
    }
    set periods {}
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        if {!($later > $earlier)} {
            fail "simulate_rings: ring $where has crossings out of order ([format %.6g $earlier] ns then [format %.6g $later] ns)" RINGS
        }
        lappend periods [expr {$later - $earlier}]
    }
    set window [expr {[lindex $crossings end] - [lindex $crossings 0]}]
    set period [expr {$window / [llength $periods]}]
    set spread [expr {([tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]) / $period}]

    # Add up the charge and the quiescent current
    set charges {}
    set quiescents {}
    set total_charge 0.0
    set quiescent 0.0
    for {set index 0} {$index < $count} {incr index} {
        set charge [expr {1e15 * [rings::value $values charge_$index $where] / [llength $periods]}]
        set stage_quiescent [expr {1e6 * [rings::value $values quiescent_$index $where]}]
        lappend charges $charge
        lappend quiescents $stage_quiescent
        set total_charge [expr {$total_charge + $charge}]
        set quiescent [expr {$quiescent + $stage_quiescent}]
    }
    if {!($total_charge > 0)} {
        fail "simulate_rings: ring $where draws [format %.6g $total_charge] fC a period" RINGS
    }

    # Read the walk
    set steps [rings::walk $cases]
    set crossed {}
    set tag 0
    foreach step $steps {
        lassign $step name index kind direction
        set times [dict create]
        foreach level {mid lower upper} {
            dict set times $level [expr {1e9 * [rings::value $values walk_${tag}_$level $where]}]
        }
        set slew [expr {$direction eq "rise" ? [dict get $times upper] - [dict get $times lower] : [dict get $times lower] - [dict get $times upper]}]
        if {!($slew > 0)} {
            fail "simulate_rings: ring $where has a $direction slew of [format %.6g $slew] ns at $name" RINGS
        }
        lappend crossed [dict create name $name index $index kind $kind direction $direction mid [dict get $times mid] slew $slew]
        incr tag
    }
    set back [dict get [lindex $crossed end] mid]
    if {abs($back - [lindex $crossings 1]) > 1e-6 * $period} {
        fail "simulate_rings: ring $where walked round twice to [format %.9g $back] ns, not to the next crossing at [format %.9g [lindex $crossings 1]] ns; a crossing was skipped" RINGS
    }

    # Gather each stage's edges
    # Stage 0's input on the first lap is the reference crossing; its slew is taken one
    # period later, at the walk's end.
    set anchor [dict create mid [lindex $crossings 0] slew [dict get [lindex $crossed end] slew]]
    set stages {}
    for {set index 0} {$index < $count} {incr index} {
        set stage [dict create cell [dict get [lindex $cases $index] cell] charge [lindex $charges $index] \
            quiescent [lindex $quiescents $index]]
        foreach lap {0 1} {
            set offset [expr {2 * $count * $lap}]
            set near [lindex $crossed [expr {$offset + 2 * $index}]]
            set far [lindex $crossed [expr {$offset + 2 * $index + 1}]]
            set input [expr {$offset + 2 * $index - 1 < 0 ? $anchor : [lindex $crossed [expr {$offset + 2 * $index - 1}]]}]
            set edge [dict get $near direction]
            dict set stage delay $edge [expr {[dict get $far mid] - [dict get $input mid]}]
            dict set stage cell_delay $edge [expr {[dict get $near mid] - [dict get $input mid]}]
            dict set stage input_slew $edge [dict get $input slew]
            dict set stage near_slew $edge [dict get $near slew]
            dict set stage far_slew $edge [dict get $far slew]
        }
        foreach key {delay cell_delay} {
            foreach edge {rise fall} {
                if {![dict exists $stage $key $edge]} {
                    fail "simulate_rings: ring $where stage $index has no $edge edge" RINGS
                }
            }
        }
        lappend stages $stage
    }
    return [dict create count $count period $period frequency [expr {1e3 / $period}] \
        active [expr {$total_charge / $period}] quiescent $quiescent charge $total_charge spread $spread stages $stages]
}

# Check a ring's period against its estimate
# A period more than guard times off its estimate, either way, stops the step (design
# review RV-2).
proc ::broscil::rings::check_period {period estimate where} {
    variable guard
    set ratio [expr {$period / $estimate}]
    if {$ratio > $guard || $ratio < 1.0 / $guard} {
        ::broscil::fail "simulate_rings: ring $where has a period of [format %.6g $period] ns, [format %.3f $ratio] times its estimate of [format %.6g $estimate] ns, past the bound of $guard times" RINGS
    }
    return $ratio
}

# Predict a longer ring from a short one
# The period is the sum of the measured stages plus the added stages times the interior
# stage, and so is the charge (design review DR-11); the quiescent current adds pairs of
# interior stages, since an inverting ring alternates their states. The interior stage is
# the middle one. Times in ns, charge in fC, currents in uA.
proc ::broscil::predict_ring {figures count} {
    set stages [dict get $figures stages]
    set measured [llength $stages]
    set added [expr {$count - $measured}]
    if {$added < 0 || $added % 2} {
        fail "predict_ring: $count stages can't be predicted from $measured; add an even number" RINGS
    }
    set interior [expr {$measured / 2}]
    if {$interior < 2 || $interior + 1 > $measured - 2} {
        fail "predict_ring: a ring of $measured stages has no interior pair" RINGS
    }
    set period 0.0
    set charge 0.0
    set quiescent 0.0
    foreach stage $stages {
        set period [expr {$period + [dict get $stage delay rise] + [dict get $stage delay fall]}]
        set charge [expr {$charge + [dict get $stage charge]}]
        set quiescent [expr {$quiescent + [dict get $stage quiescent]}]
    }
    set middle [lindex $stages $interior]
    set after [lindex $stages $interior+1]
    set period [expr {$period + $added * ([dict get $middle delay rise] + [dict get $middle delay fall])}]
    set charge [expr {$charge + $added * [dict get $middle charge]}]
    set quiescent [expr {$quiescent + $added / 2 * ([dict get $middle quiescent] + [dict get $after quiescent])}]
    return [dict create count $count period $period frequency [expr {1e3 / $period}] \
        active [expr {$charge / $period}] quiescent $quiescent charge $charge]
}

# Simulate rings
# For each structure and cell, an 11-stage ring at the current corner on each load model
# (structure 0: none). The Liberty of the corner gives the estimate. -stages sets another
# count, -divisor cuts the step, -sections multiplies the sections; all three serve the
# checks of the prediction, the step and the sections. Returns one dict a ring.
proc ::broscil::simulate_rings {args} {
    lassign [parse_args simulate_rings $args {-structures -liberty -cells -loads -run -workers -stages -divisor -sections} {}] options positional
    require_keys simulate_rings $options {-structures -liberty -cells -run}
    set folder [lindex $positional 0]
    if {[llength $positional] != 1} {
        fail "simulate_rings: give the structures' run folder, which holds spef/ and pex/"
    }
    set corner [current_corner]
    set corner_name [dict get $corner name]
    set liberty [dict get $options -liberty]
    set library [libread::read $liberty]
    libread::require_corner $library $liberty $corner simulate_rings RINGS
    set run [dict get $options -run]
    set workers [expr {[dict exists $options -workers] ? [dict get $options -workers] : [jobs::cores]}]
    set models [expr {[dict exists $options -loads] ? [dict get $options -loads] : $rings::models}]
    set count [expr {[dict exists $options -stages] ? [dict get $options -stages] : $rings::stages}]
    set divisor [expr {[dict exists $options -divisor] ? [dict get $options -divisor] : 1}]
    set multiple [expr {[dict exists $options -sections] ? [dict get $options -sections] : 1}]
    foreach {key value} [list -stages $count -divisor $divisor -sections $multiple] {
        if {![string is integer -strict $value] || $value < 1} {
            fail "simulate_rings: $key must be a whole number of at least 1, not '$value'"
        }
    }
    if {$count < 5 || $count % 2 == 0} {
        fail "simulate_rings: a ring needs an odd count of at least 5 stages, not $count"
    }

    # Read the ring pins' capacitance
    set pins [dict create]
    foreach case [concat [list [rings::enable_case]] [lmap name [dict get $options -cells] {rings::ring_case $name}]] {
        foreach edge {rise fall} {
            dict set pins [dict get $case cell] [dict get $case related] $edge \
                [reduce::pin_capacitance $library [dict get $case cell] [dict get $case related] $edge]
        }
    }

    # Build the decks
    set jobs {}
    set plan {}
    foreach structure [dict get $options -structures] {
        set wire [::broscil::extract::wire $structure $folder $multiple]
        set loads [expr {[dict get $wire direct] ? {none} : $models}]
        foreach name [dict get $options -cells] {
            set case [dict merge [rings::ring_case $name] [dict create stages $count]]
            set cases [rings::stage_cases $case $count]
            set where "$name on $structure at $corner_name"
            foreach model $loads {
                set estimate [rings::estimate $library $cases [rings::model_net $model $wire] $pins "$where, load $model"]
                lassign [rings::deck $case $structure $model $wire $corner $estimate $divisor] deck expected step
                set job [jobs::prepare $run $deck $expected]
                lappend jobs $job
                lappend plan [dict create structure $structure cell $name corner $corner_name load $model \
                    step $step divisor $divisor sections $multiple cases $cases estimate $estimate \
                    wire [dict remove $wire net] job $job where "$where, load $model"]
            }
        }
    }
    set results [jobs::run $jobs -workers $workers -label "rings $corner_name"]

    # Read the figures
    set rings {}
    foreach entry $plan {
        set job [dict get $entry job]
        set where "[dict get $entry where] (job [dict get $job folder])"
        set figures [ring_figures [dict get $results [dict get $job key]] [dict get $entry cases] $where]
        set ratio [rings::check_period [dict get $figures period] [dict get $entry estimate period] $where]
        rings::check_step [expr {[dict get $entry step] * $divisor}] [dict get $figures period] measured $where
        lappend rings [dict merge [dict remove $entry cases job] $figures \
            [dict create ratio $ratio folder [dict get $job folder]]]
    }
    return $rings
}

# Settle a ring's levels with the enable low
# The NAND's output is high and each stage follows its function. Returns each stage's
# input pins and output level by stage.
proc ::broscil::rings::quiet_states {cases} {
    variable enable
    set count [llength $cases]
    set level 1
    set inputs [dict create]
    set outputs [dict create 0 1]
    for {set index 1} {$index <= $count} {incr index} {
        set position [expr {$index % $count}]
        set case [lindex $cases $position]
        set pins [dict merge [dict get $case side] [dict create [dict get $case related] $level]]
        if {$position == 0} {
            dict set pins [lindex $enable 2] 0
        }
        dict set inputs $position $pins
        set cell [::broscil::cell [dict get $case cell]]
        set level [::broscil::evaluate [dict get $cell functions [dict get $case output]] \
            {*}[::broscil::pairs_to_lists [dict get $cell inputs] $pins]]
        dict set outputs $position $level
    }
    return [dict create inputs $inputs outputs $outputs]
}

# namespace ::broscil::rings
