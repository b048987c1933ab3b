# Side states: default tables, when arcs and their read-back

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set scratch [file join $test_root build tests states]
file delete -force $scratch
file mkdir $scratch

# Set the thresholds that the Liberty writes
foreach {name value} {
    delay_inp_rise 0.5 delay_inp_fall 0.5 delay_out_rise 0.5 delay_out_fall 0.5
    slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8
} {
    ::broscil::set_var $name $value
}
::broscil::set_driver_waveform states_ramp -shares {0 0.2 0.8 1} -times {0 0.2 0.8 1}

# Define the cells as the library flow does
::broscil::define_template -type delay -index_1 {0.0186 0.0966} -index_2 {0.001 0.0234} states_grid
::broscil::define_cell -input {A1 A2 B1} -output {Y} -function {Y "!((A1&A2)|B1)"} -template states_grid sg13g2_a21oi_1
::broscil::define_cell -input {A0 A1 S} -output {X} -function {X "(A0&!S)|(A1&S)"} -template states_grid sg13g2_mux2_1
set corner_name states_corner
set slews {0.0186 0.0966}
set loads {0.001 0.0234}
set names {delay_rise delay_fall transition_rise transition_fall energy_rise energy_fall}

# Place each figure's largest value
# With this many side states, the state at (offset + slew + load) mod count holds each
# figure's largest value, so the largest moves between states from entry to entry and
# each figure follows a state of its own.
set offsets [dict create \
    1 {delay_rise 0 delay_fall 0 transition_rise 0 transition_fall 0 energy_rise 0 energy_fall 0} \
    2 {delay_rise 0 delay_fall 1 transition_rise 1 transition_fall 0 energy_rise 1 energy_fall 0} \
    3 {delay_rise 0 delay_fall 1 transition_rise 1 transition_fall 2 energy_rise 2 energy_fall 0}]

# Set the hand-picked figures of a21oi_1 B1
# Made up for the test, per side state in the arc's order. At the first point the largest
# fall delay is {A1 0 A2 1}'s, whose transition is 18 % under {A1 1 A2 0}'s (design review
# CR-2); at the largest slew and smallest load every fall delay is negative.
set chosen [dict create \
    {sg13g2_a21oi_1 B1 0 0 delay_fall} {0.0412 0.0455 0.0431} \
    {sg13g2_a21oi_1 B1 0 0 transition_fall} {0.0268 0.0251 0.0296} \
    {sg13g2_a21oi_1 B1 0 0 energy_fall} {0.00161 0.00139 0.00148} \
    {sg13g2_a21oi_1 B1 1 0 delay_fall} {-0.035 -0.0309 -0.0412}]

# Make up one side state's figure at one entry
# Not a measured value: a base per figure grows with slew and load; the state that holds
# the largest is 18 % over the first state, and the others fall 3 % a place.
proc made_up {cell related name state count i j} {
    if {[dict exists $::chosen [list $cell $related $i $j $name]]} {
        return [lindex [dict get $::chosen [list $cell $related $i $j $name]] $state]
    }
    set base [dict get {delay_rise 0.05 delay_fall 0.04 transition_rise 0.06 transition_fall 0.03
        energy_rise 0.002 energy_fall 0.0015} $name]
    set largest [expr {([dict get $::offsets $count $name] + $i + $j) % $count}]
    set factor [expr {$state == $largest ? 1.18 : 1.0 - 0.03 * $state}]
    return [format %.6g [expr {$base * (1 + $i) * (1 + 3 * $j) * $factor}]]
}

# Return an arc of a cell by its related pin
proc arc_of {cell related} {
    foreach arc [::broscil::cell_arcs $cell] {
        if {[dict get $arc related] eq $related} {
            dict set arc id [list $::corner_name $cell [dict get $arc output] $related]
            dict set arc cell $cell
            return $arc
        }
    }
    error "$cell has no arc from $related"
}

# Fill the points of one arc with made-up figures
# Order forward lists the side states as the arc does, reversed backwards.
proc fill_arc {arc order} {
    set cell [dict get $arc cell]
    set related [dict get $arc related]
    set count [llength [dict get $arc sides]]
    foreach slew $::slews i {0 1} {
        foreach load $::loads j {0 1} {
            set entries {}
            set state 0
            foreach side [dict get $arc sides] {
                set figures [dict create]
                foreach name $::names {
                    dict set figures $name [made_up $cell $related $name $state $count $i $j]
                }
                set job [list states_test $cell $related [dict get $side side] $slew $load]
                set ::broscil::char::figures_of($job) $figures
                lappend entries [list [dict get $side side] $job]
                incr state
            }
            if {$order eq "reversed"} {
                set entries [lreverse $entries]
            }
            set ::broscil::char::points([list [dict get $arc id] $slew $load]) [concat {*}$entries]
        }
    }
}

# Build the expected rows of one table
# State "" takes each entry's largest over the states, with tcl::mathfunc::max.
proc expected {arc name state} {
    set count [llength [dict get $arc sides]]
    set rows {}
    foreach i {0 1} {
        set row {}
        foreach j {0 1} {
            if {$state eq ""} {
                set values {}
                for {set each 0} {$each < $count} {incr each} {
                    lappend values [made_up [dict get $arc cell] [dict get $arc related] $name $each $count $i $j]
                }
                lappend row [tcl::mathfunc::max {*}$values]
            } else {
                lappend row [made_up [dict get $arc cell] [dict get $arc related] $name $state $count $i $j]
            }
        }
        lappend rows $row
    }
    return $rows
}

# List the tables that differ from the expected rows
# Returns nothing when all six default tables, and all six of every state, agree.
proc mismatches {arc tables} {
    set wrong {}
    foreach name $::names {
        if {[dict get $tables $name] != [expected $arc $name ""]} {
            lappend wrong "default $name"
        }
    }
    set state 0
    foreach entry [dict get $tables states] {
        foreach name $::names {
            if {[dict get $entry tables $name] != [expected $arc $name $state]} {
                lappend wrong "{[dict get $entry side]} $name"
            }
        }
        incr state
    }
    return $wrong
}

set grid [dict create index_1 $slews index_2 $loads capped {}]
set a21oi_b1 [arc_of sg13g2_a21oi_1 B1]
set mux2_s [arc_of sg13g2_mux2_1 S]

puts "states.test: the side states of sg13g2_a21oi_1 B1 and sg13g2_mux2_1 S"

test states-1.1 {a21oi_1 B1 has three negative side states} -body {
    lmap side [dict get $a21oi_b1 sides] {list [dict get $side side] [dict get $side sense]}
} -result {{{A1 0 A2 0} negative} {{A1 0 A2 1} negative} {{A1 1 A2 0} negative}}

test states-1.2 {mux2_1 S has two side states of opposite senses} -body {
    list [lmap side [dict get $mux2_s sides] {list [dict get $side side] [dict get $side sense]}] \
        [dict get $mux2_s timing_sense]
} -result {{{{A0 0 A1 1} positive} {{A0 1 A1 0} negative}} non_unate}

puts "states.test: each figure's largest over the states, in both orders"

foreach order {forward reversed} number {3 4} {
    fill_arc $a21oi_b1 $order

    test states-1.$number.1 "a21oi_1 B1 fall figures each take their own state ($order)" -body {
        # delay from {A1 0 A2 1}, transition from {A1 1 A2 0}, energy from {A1 0 A2 0}
        lmap name {delay_fall transition_fall energy_fall} {
            ::broscil::char::point [dict get $a21oi_b1 id] 0.0186 0.001 $name
        }
    } -result {0.0455 0.0296 0.00161}

    test states-1.$number.2 "a21oi_1 B1 default tables hold each entry's largest ($order)" -body {
        mismatches $a21oi_b1 [::broscil::char::tables $a21oi_b1 $grid]
    } -result {}

    fill_arc $mux2_s $order

    test states-1.$number.3 "mux2_1 S default tables hold each entry's largest ($order)" -body {
        mismatches $mux2_s [::broscil::char::tables $mux2_s $grid]
    } -result {}
}

test states-1.5 {the largest moves between states from entry to entry} -body {
    # a default table that one state's table equals would not test the per-entry pick
    set tables [::broscil::char::tables $a21oi_b1 $grid]
    set equal {}
    foreach name $names {
        foreach entry [dict get $tables states] {
            if {[dict get $entry tables $name] == [dict get $tables $name]} {
                lappend equal $name
            }
        }
    }
    set equal
} -result {}

test states-1.6 {the states follow the arc's sides with their senses} -body {
    set tables [::broscil::char::tables $mux2_s $grid]
    lmap entry [dict get $tables states] {list [dict get $entry side] [dict get $entry sense]}
} -result {{{A0 0 A1 1} positive} {{A0 1 A1 0} negative}}

test states-1.7 {a point read with a side gives that state's figure} -body {
    lmap side {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}} {
        ::broscil::char::point [dict get $a21oi_b1 id] 0.0186 0.001 transition_fall $side
    }
} -result {0.0268 0.0251 0.0296}

test states-1.8 {a point keeps negative delays and takes the least negative} -body {
    list [::broscil::char::point [dict get $a21oi_b1 id] 0.0966 0.001 delay_fall] \
        [::broscil::char::point [dict get $a21oi_b1 id] 0.0966 0.001 delay_fall {A1 1 A2 0}]
} -result {-0.0309 -0.0412}

test states-1.9 {pick_worst takes each figure's largest, larger state first} -body {
    ::broscil::char::pick_worst {{A 0} {delay_rise 0.2 transition_rise 0.3} {A 1} {delay_rise 0.1 transition_rise 0.4}}
} -result {delay_rise 0.2 transition_rise 0.4}

test states-1.10 {pick_worst takes each figure's largest, larger state last} -body {
    ::broscil::char::pick_worst {{A 1} {delay_rise 0.1 transition_rise 0.4} {A 0} {delay_rise 0.2 transition_rise 0.3}}
} -result {delay_rise 0.2 transition_rise 0.4}

puts "states.test: missing and garbled points"

test states-1.11 {a side the point does not hold fails} -body {
    ::broscil::char::point [dict get $a21oi_b1 id] 0.0186 0.001 delay_fall {A1 1 A2 1}
} -returnCodes error -match glob -result {*holds no side state {A1 1 A2 1}}

test states-1.12 {a side written in another order fails} -body {
    ::broscil::char::point [dict get $a21oi_b1 id] 0.0186 0.001 delay_fall {A2 1 A1 0}
} -returnCodes error -match glob -result {*holds no side state {A2 1 A1 0}}

test states-1.13 {a point not simulated fails} -body {
    ::broscil::char::point [dict get $a21oi_b1 id] 0.05 0.001 delay_fall
} -returnCodes error -match glob -result {*at 0.05 ns, 0.001 pF was not simulated}

test states-1.14 {a state without the figure asked for fails} -body {
    set job [lindex $::broscil::char::points([list [dict get $a21oi_b1 id] 0.0186 0.001]) 3]
    set kept $::broscil::char::figures_of($job)
    set ::broscil::char::figures_of($job) [dict remove $kept transition_fall]
    set status [catch {::broscil::char::point [dict get $a21oi_b1 id] 0.0186 0.001 transition_fall} message]
    set ::broscil::char::figures_of($job) $kept
    list $status [string match "*has no figure transition_fall in side state*" $message]
} -result {1 1}

test states-1.15 {a state without another figure fails the default} -body {
    set job [lindex $::broscil::char::points([list [dict get $a21oi_b1 id] 0.0186 0.001]) 3]
    set kept $::broscil::char::figures_of($job)
    set ::broscil::char::figures_of($job) [dict remove $kept energy_rise]
    set status [catch {::broscil::char::point [dict get $a21oi_b1 id] 0.0186 0.001 delay_fall} message]
    set ::broscil::char::figures_of($job) $kept
    list $status [string match "*has no figure energy_rise*" $message]
} -result {1 1}

test states-1.16 {a garbled figure fails} -body {
    set job [lindex $::broscil::char::points([list [dict get $a21oi_b1 id] 0.0186 0.001]) 3]
    set kept $::broscil::char::figures_of($job)
    dict set ::broscil::char::figures_of($job) delay_fall 0.04x
    set status [catch {::broscil::char::point [dict get $a21oi_b1 id] 0.0186 0.001 delay_fall} message]
    set ::broscil::char::figures_of($job) $kept
    list $status [string match "*has '0.04x', not a number*" $message]
} -result {1 1}

# Write a library of the two cells from made-up figures
# The arcs take their tables as char_library's "Build the tables" step stores them; pin
# capacitance and leakage are made up, one value for every pin and state.
proc write_states_library {path} {
    set cells [dict create]
    foreach cell {sg13g2_a21oi_1 sg13g2_mux2_1} {
        set definition [::broscil::cell $cell]
        set arcs {}
        foreach arc [::broscil::cell_arcs $cell] {
            set arc [arc_of $cell [dict get $arc related]]
            fill_arc $arc forward
            set tables [::broscil::char::tables $arc $::grid]
            dict set arc index_1 $::slews
            dict set arc index_2 $::loads
            dict set arc capped {}
            dict set arc tables [dict remove $tables states]
            dict set arc states [dict get $tables states]
            lappend arcs $arc
        }
        set pins [dict create]
        foreach pin [dict get $definition inputs] {
            dict set pins $pin [dict create rise 0.002 fall 0.0021]
        }
        set leakage {}
        foreach values [::broscil::input_states [dict get $definition inputs]] {
            lappend leakage [list [::broscil::side_pairs [dict get $definition inputs] $values] 25.0]
        }
        dict set cells $cell [dict create name $cell area 10.0 arcs $arcs pins $pins \
            leakage $leakage cell $definition waveform states_ramp]
    }
    set corner [dict create name $::corner_name process tt voltage 1.2 temperature 25]
    set ::broscil::library($::corner_name) [dict create corner $corner cells $cells \
        waveform [::broscil::driver_waveform]]
    return [::broscil::write_library -corner $::corner_name -name states_test $path]
}

# List the timing or internal_power groups of an arc
# Returns each group's when ("" for none), sdf_cond and timing_sense in the file's order.
proc arc_groups {library cell output related type} {
    set found {}
    foreach group [::broscil::libread::children [::broscil::libread::pin $library $cell $output] $type] {
        set attributes [lindex $group 2]
        if {[join [dict get $attributes related_pin]] ne $related} {
            continue
        }
        set row {}
        foreach key {when sdf_cond timing_sense} {
            lappend row [expr {[dict exists $attributes $key] ? [join [dict get $attributes $key]] : ""}]
        }
        lappend found $row
    }
    return $found
}

set liberty [write_states_library [file join $scratch states.lib]]
set text [::broscil::read_text $liberty]
set library [::broscil::libread::read $liberty]
puts "states.test: wrote and read back $liberty"

test states-2.1 {a21oi_1 B1 has a when arc per state, then the default} -body {
    arc_groups $library sg13g2_a21oi_1 Y B1 timing
} -result [list \
    {!A1&!A2 {A1 == 1'b0 && A2 == 1'b0} negative_unate} \
    {!A1&A2 {A1 == 1'b0 && A2 == 1'b1} negative_unate} \
    {A1&!A2 {A1 == 1'b1 && A2 == 1'b0} negative_unate} \
    {{} {} negative_unate}]

test states-2.2 {mux2_1 S has unate when arcs and a non_unate default} -body {
    arc_groups $library sg13g2_mux2_1 X S timing
} -result [list \
    {!A0&A1 {A0 == 1'b0 && A1 == 1'b1} positive_unate} \
    {A0&!A1 {A0 == 1'b1 && A1 == 1'b0} negative_unate} \
    {{} {} non_unate}]

test states-2.3 {each when arc has its internal_power group} -body {
    list [lmap row [arc_groups $library sg13g2_a21oi_1 Y B1 internal_power] {lindex $row 0}] \
        [lmap row [arc_groups $library sg13g2_mux2_1 X S internal_power] {lindex $row 0}]
} -result {{!A1&!A2 !A1&A2 A1&!A2 {}} {!A0&A1 A0&!A1 {}}}

test states-2.4 {an arc of one side state has one group of each type, with no when} -body {
    list [arc_groups $library sg13g2_a21oi_1 Y A1 timing] [arc_groups $library sg13g2_a21oi_1 Y A1 internal_power]
} -result {{{{} {} negative_unate}} {{{} {} {}}}}

test states-2.5 {libread lists the whens of an arc} -body {
    ::broscil::libread::conditions $library sg13g2_mux2_1 X A0
} -result {!A1&!S A1&!S}

# Read one arc's six tables back
# The when "" reads the default arc.
proc read_back {library cell output related when} {
    set tables [dict create]
    foreach {group name} {cell_rise delay_rise cell_fall delay_fall rise_transition transition_rise
            fall_transition transition_fall rise_power energy_rise fall_power energy_fall} {
        dict set tables $name [dict get [::broscil::libread::table $library $cell $output $related $group $when] rows]
    }
    return $tables
}

# List the read-back tables that differ from the written ones
proc read_mismatches {library cell output related} {
    set arc [arc_of $cell $related]
    set wrong {}
    set whens [concat [list ""] [::broscil::libread::conditions $library $cell $output $related]]
    foreach when $whens state [concat [list ""] [lsearch -all [dict get $arc sides] *]] {
        set tables [read_back $library $cell $output $related $when]
        foreach name $::names {
            set rows [expected $arc $name $state]
            foreach row [dict get $tables $name] written $rows {
                foreach value $row value_written $written {
                    if {abs($value - $value_written) > 1e-9} {
                        lappend wrong "{$when} $name"
                    }
                }
            }
        }
    }
    return [list [llength $whens] [lsort -unique $wrong]]
}

test states-2.6 {a21oi_1 B1 reads back, default and each state} -body {
    read_mismatches $library sg13g2_a21oi_1 Y B1
} -result {4 {}}

test states-2.7 {mux2_1 S reads back, default and each state} -body {
    read_mismatches $library sg13g2_mux2_1 X S
} -result {3 {}}

test states-2.8 {a when written another way finds the same state} -body {
    # "A2 * !A1" is the state {A1 0 A2 1}, whose first transition_fall is 0.0251
    lindex [dict get [::broscil::libread::table $library sg13g2_a21oi_1 Y B1 fall_transition "A2 * !A1"] rows] 0 0
} -result 0.0251

test states-2.9 {the default keeps the least negative delay} -body {
    list [lindex [dict get [::broscil::libread::table $library sg13g2_a21oi_1 Y B1 cell_fall] rows] 1 0] \
        [lindex [dict get [::broscil::libread::table $library sg13g2_a21oi_1 Y B1 cell_fall "A1&!A2"] rows] 1 0]
} -result {-0.0309 -0.0412}

test states-2.10 {a when the arc does not have fails} -body {
    ::broscil::libread::table $library sg13g2_a21oi_1 Y B1 cell_fall "A1&A2"
} -returnCodes error -result {read_liberty: sg13g2_a21oi_1 B1 to Y has 0 cell_fall tables with the when "A1&A2"}

test states-2.11 {a garbled when asked for fails} -body {
    ::broscil::libread::table $library sg13g2_a21oi_1 Y B1 cell_fall "A1&"
} -returnCodes error -match glob -result {read_liberty: the when asked of sg13g2_a21oi_1 B1 to Y has the garbled when "A1&"*}

puts "states.test: garbled and repeated whens in a file"

# Write the library with one when changed
# The first occurrence of `when : "FROM";` becomes TO. Returns the file and its line.
proc changed_when {name from to} {
    set start [string first "when : \"$from\";" $::text]
    if {$start < 0} {
        error "the library has no when \"$from\""
    }
    set changed [string replace $::text $start [expr {$start + [string length "when : \"$from\";"] - 1}] "when : \"$to\";"]
    set line [expr {[regexp -all {\n} [string range $::text 0 $start]] + 1}]
    return [list [::broscil::write_text [file join $::scratch $name.lib] $changed] $line]
}

# Match a failure by its phrase, file and line
proc names_place {expected actual} {
    lassign $expected phrase path line
    return [expr {[string match *$phrase* $actual] && [string first $path $actual] >= 0
        && [regexp "line $line\\M" $actual]}]
}
customMatch names_place names_place

foreach {number name from to phrase} {
    1 doubled "!A1&A2" "!A1&&A2" {garbled when "!A1&&A2"}
    2 empty "!A1&A2" "" {garbled when ""}
    3 open "!A1&A2" "(!A1&A2" {a '(' left open}
    4 foreign "!A1&A2" "!A1=A2" {garbled when "!A1=A2"}
    5 repeated_pin "!A1&A2" "!A1&A2&A1" {names A1 twice}
} {
    lassign [changed_when $name $from $to] path line
    test states-3.$number "a when \"$to\" fails with its file and line" -body {
        ::broscil::libread::read $path
    } -returnCodes error -match names_place -result [list $phrase $path $line]
}

# Repeat the second state's when in B1's third timing group, written another way
lassign [changed_when repeated "A1&!A2" "A2 * !A1"] path line
set first [expr {[regexp -all {\n} [string range $text 0 [string first "when : \"!A1&A2\";" $text]]] + 1}]

test states-3.6 {a when repeated in another spelling fails at the second} -body {
    ::broscil::libread::read $path
} -returnCodes error -match glob -result "*line $line repeats the when \"A2 * !A1\" of the timing group at line $first"

test states-3.7 {the same when in a timing and an internal_power group is no repeat} -body {
    llength [::broscil::libread::conditions $library sg13g2_a21oi_1 Y B1]
} -result 3

puts "states.test: the writer's checks"

test states-4.1 {a when lists the side pins in the cell's input order} -body {
    ::broscil::liberty::condition sg13g2_a21oi_1 {A2 1 A1 0} {A1 A2 B1}
} -result {!A1&A2 {A1 == 1'b0 && A2 == 1'b1}}

test states-4.2 {a side pin the cell lacks fails} -body {
    ::broscil::liberty::condition sg13g2_a21oi_1 {A1 0 C1 1} {A1 A2 B1}
} -returnCodes error -match glob -result {*side state {A1 0 C1 1} is not a state of its inputs*}

test states-4.3 {a side value that is not 0 or 1 fails} -body {
    ::broscil::liberty::condition sg13g2_a21oi_1 {A1 0 A2 x} {A1 A2 B1}
} -returnCodes error -match glob -result {*side state {A1 0 A2 x} is not a state*}

test states-4.4 {an arc of several states without their tables fails} -body {
    set data $::broscil::library($corner_name)
    set arcs [lmap arc [dict get $data cells sg13g2_mux2_1 arcs] {
        expr {[dict get $arc related] eq "S" ? [dict remove $arc states] : $arc}
    }]
    dict set data cells sg13g2_mux2_1 arcs $arcs
    set ::broscil::library(states_broken) [dict set data corner name states_broken]
    ::broscil::write_library -corner states_broken [file join $scratch broken.lib]
} -returnCodes error -match glob -result {*sg13g2_mux2_1 S to X has 2 side states but not the tables of each}

puts "states.test: OpenSTA on the library, with a negative delay"

# Time B1 to Y in OpenSTA at the table's largest slew and smallest load
set verilog [::broscil::write_text [file join $scratch states.v] [join {
    "module states_top (a1, a2, b1, y);"
    "  input a1, a2, b1;"
    "  output y;"
    "  sg13g2_a21oi_1 u1 (.A1(a1), .A2(a2), .B1(b1), .Y(y));"
    "endmodule" ""} \n]]
set script [::broscil::write_text [file join $scratch states_sta.tcl] [join [list \
    "# OpenSTA read of the side-state library" \
    "read_liberty [list $liberty]" \
    "read_verilog [list $verilog]" \
    "link_design states_top" \
    "set_input_transition 0.0966 \[get_ports b1\]" \
    "set_load 0.001 \[get_nets y\]" \
    "puts {broscil: dcalc}" \
    "report_dcalc -from u1/B1 -to u1/Y -digits 4" \
    "puts {broscil: path}" \
    "report_checks -rise_from \[get_ports b1\] -to \[get_ports y\] -unconstrained -digits 4" ""] \n]]
set log [file join $scratch states_sta.log]
set status [catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]
set sta_text [expr {[file readable $log] ? [::broscil::read_text $log] : ""}]
puts "states.test: sta exit $status, log $log"

test states-5.1 {OpenSTA reads the library and exits cleanly} -body {
    list $status [lsearch -all -inline -regexp [split $sta_text \n] {(?i)warning|error}]
} -result {0 {}}

test states-5.2 {report_dcalc shows the negative delay of every B1 rise arc} -body {
    # OpenSTA lists the default first, then the when arcs last to first:
    # {A1 1 A2 0}, {A1 0 A2 1}, {A1 0 A2 0}
    set dcalc [string range $sta_text [string first "broscil: dcalc" $sta_text] [string first "broscil: path" $sta_text]]
    set values {}
    set waiting 0
    foreach line [split $dcalc \n] {
        if {$line eq "B1 ^ -> Y v"} {
            set waiting 1
        } elseif {$waiting && [regexp {^Table value = (\S+)$} $line -> value]} {
            lappend values $value
            set waiting 0
        }
    }
    set values
} -result {-0.0309 -0.0412 -0.0309 -0.0350}

test states-5.3 {report_checks times the path with the negative delay} -body {
    set path [string range $sta_text [string first "broscil: path" $sta_text] end]
    regexp -line {^\s*(-0\.0309)\s+(-0\.0309)\s+v u1/Y \(sg13g2_a21oi_1\)$} $path
} -result 1

cleanupTests
