# Shared test set-up

package require tcltest 2.5
namespace import ::tcltest::*
set test_root [file dirname [file dirname [file normalize [info script]]]]
# Load this checkout's package ahead of any other on TCLLIBPATH
set auto_path [linsert $auto_path 0 [file join $test_root lib]]
package require broscil

# Compare floats by a relative tolerance
# The expected value is a list: the value and the relative tolerance.
proc near {expected actual} {
    lassign $expected value tolerance
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance * max(abs($value), 1e-30)}]
}
customMatch near near

# Set up the characteriser as the library flow does
# Tests that simulate use their own run folder under build/tests/.
proc setup_characteriser {} {
    ::broscil::load_kit ihp-sg13g2
    foreach {name value} {
        delay_inp_rise 0.5 delay_inp_fall 0.5 delay_out_rise 0.5 delay_out_fall 0.5
        slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8
        capacitance_slew 0.0966 capacitance_load 0.005 settle_constants 10 settle_share 0.01
        step_fraction 50
    } {
        ::broscil::set_var $name $value
    }
    ::broscil::set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
    namespace eval ::broscil [list source [file join $::test_root liberty waveform.tcl]]
    ::broscil::define_template -type delay -index_1 {0.0186 0.0966 2.5074} -index_2 {0.001 0.0234 0.3} test_ds1
    ::broscil::define_cell -input {A} -output {Y} -function {Y "!A"} -template test_ds1 sg13g2_inv_1
    ::broscil::read_cells -config signoff/broscil.toml sg13g2_inv_1
}

# Run one arc point of sg13g2_inv_1 through the characteriser
# Returns the case, window, deck and figures.
proc inverter_point {run slew load} {
    return [cell_point $run sg13g2_inv_1 A {} $slew $load]
}

# Run a deck in ngspice in its own folder
proc run_ngspice {folder deck} {
    file delete -force $folder
    file mkdir $folder
    ::broscil::write_text [file join $folder deck.sp] $deck
    ::broscil::write_text [file join $folder .spiceinit] \
        "[::broscil::read_text [::broscil::kit_file spiceinit]]\nset num_threads=1\n"
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    return [file join $folder ngspice.log]
}

# Build a line of pi sections from the driver's output to the load's input
proc line_net {name sections ohms femtofarads} {
    set nodes [list u_drive:Y]
    for {set index 1} {$index < $sections} {incr index} {
        lappend nodes $name:$index
    }
    lappend nodes u_load:A
    set section_ohms [expr {double($ohms) / $sections}]
    set section_femtofarads [expr {double($femtofarads) / $sections}]
    set caps {}
    set resistors {}
    for {set index 0} {$index <= $sections} {incr index} {
        set share [expr {$index == 0 || $index == $sections ? 0.5 : 1.0}]
        lappend caps [list [lindex $nodes $index] [expr {$share * $section_femtofarads}]]
        if {$index < $sections} {
            lappend resistors [list [lindex $nodes $index] [lindex $nodes $index+1] $section_ohms]
        }
    }
    return [dict create name $name \
        pins [dict create u_drive:Y {direction O cell sg13g2_inv_1} u_load:A {direction I cell sg13g2_inv_1}] \
        caps $caps resistors $resistors]
}

# Run one arc point of a defined cell through the characteriser
# The side is one sensitising side state as pin and value pairs; the grid is the cell's
# template's. Returns the case, window, deck, figures, corner and raw measurements.
proc cell_point {run cell related side slew load} {
    set corner [::broscil::current_corner]
    set template [::broscil::template [dict get [::broscil::cell $cell] template]]

    # Find the arc and its side state
    set arcs {}
    foreach arc [::broscil::cell_arcs $cell] {
        if {[dict get $arc related] eq $related} {
            lappend arcs $arc
        }
    }
    if {[llength $arcs] != 1} {
        error "cell_point: $cell has no arc from pin $related"
    }
    set arc [lindex $arcs 0]
    dict set arc cell $cell
    dict set arc id [list [dict get $corner name] $cell [dict get $arc output] $related]
    set sides {}
    set case ""
    foreach candidate [::broscil::char::cases $arc] {
        lappend sides [dict get $candidate side]
        if {[dict get $candidate side] eq [list {*}$side]} {
            set case $candidate
        }
    }
    if {$case eq ""} {
        error "cell_point: $cell $related has no sensitising side {$side}; its sides are [join $sides {; }]"
    }
    set ::broscil::grids([dict get $arc id]) [dict create index_1 [dict get $template index_1] \
        index_2 [dict get $template index_2] capped {}]

    # Measure leakage and estimate slews, as char_library does first
    ::broscil::char::leakage [list $cell] $corner $run 2 "test leakage"
    ::broscil::char::estimate [list $arc] $corner $run 2 "test estimate"

    # Run the point
    set window [::broscil::char::window $case $slew $load]
    set job [::broscil::char::arc_job $case $corner $slew $load $window $run]
    set deck [::broscil::read_text [file join [dict get $job folder] deck.sp]]
    set results [::broscil::jobs::run [list $job] -workers 1 -label "test point"]
    set raw [dict get $results [dict get $job key]]
    set figures [::broscil::char::figures $case $corner $slew $load $window $raw]
    return [dict create case $case window $window deck $deck figures $figures corner $corner raw $raw]
}
