# Pin capacitance per edge against a capacitor and the probe's own integral

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Read sg13g2_nand2_2 beside the inverter
# Pin B with A high takes more charge rising than falling (about 5.5 and 5.1 fF by the
# output's crossing at typ_1p20V_25C in this deck, 7 % apart), so an edge swap shows.
setup_characteriser
::broscil::define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template test_ds1 sg13g2_nand2_2
::broscil::read_cells -config signoff/broscil.toml sg13g2_nand2_2
set corner [::broscil::current_corner]
set run [file join $test_root build tests capacitance]
set slew [::broscil::get_var capacitance_slew]
set load [::broscil::get_var capacitance_load]
set window [::broscil::char::capacitance_window $slew]
set tolerance 0.001

# Find a case of sg13g2_nand2_2
proc nand_case {related} {
    foreach arc [::broscil::cell_arcs sg13g2_nand2_2] {
        if {[dict get $arc related] eq $related} {
            dict set arc cell sg13g2_nand2_2
            return [lindex [::broscil::char::cases $arc] 0]
        }
    }
    error "sg13g2_nand2_2 has no arc from $related"
}

# Run a capacitance deck and read its figures
proc run_capacitance {name case text} {
    set log [run_ngspice [file join $::run $name] $text]
    set values [::broscil::measure::read_log $log $::broscil::char::capacitance_measures]
    return [::broscil::char::capacitance_figures $case $::corner $values]
}

# Put a capacitor in the cell's place
# The output is the inverse of the pin, so the deck's rail checks hold.
proc capacitor_pin {text capacitance} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "xcell *" $line]} {
            lappend lines "cpin B 0 [format %.6e [expr {$capacitance * 1e-12}]]" "bout Y 0 v={vdd - v(B)}"
        } elseif {![string match "vside_A *" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Add lines before a deck's .end
proc before_end {text lines} {
    if {![regsub {\n\.end\s*$} $text "\n[join $lines \n]\n.end\n" text]} {
        error "the deck does not end with .end"
    }
    return $text
}

# Integrate the probe's current directly
# A second pair of runs reads the pin's own threshold crossings, the output's crossings
# and the pin's level there, then integrates i(vprobe) apart from the charge node: from
# each window's start to the output's crossing, and between the pin's slew thresholds.
# Returns rise, fall, slew_rise and slew_fall in pF.
proc direct_capacitance {text vdd t0 t1} {
    set crossings [list ".meas tran at_lower_1 when v(B)=[expr {0.2 * $vdd}] rise=1" ".meas tran at_upper_1 when v(B)=[expr {0.8 * $vdd}] rise=1" \
        ".meas tran at_upper_2 when v(B)=[expr {0.8 * $vdd}] fall=1" ".meas tran at_lower_2 when v(B)=[expr {0.2 * $vdd}] fall=1" \
        ".meas tran at_output_1 when v(Y)=[expr {0.5 * $vdd}] fall=1" ".meas tran at_output_2 when v(Y)=[expr {0.5 * $vdd}] rise=1"]
    set log [run_ngspice [file join $::run crossings] [before_end $text $crossings]]
    set at [::broscil::measure::read_log $log {at_lower_1 at_upper_1 at_upper_2 at_lower_2 at_output_1 at_output_2}]
    set integrals [list ".meas tran direct_1 integ i(vprobe) from=[dict get $at at_lower_1] to=[dict get $at at_upper_1]" \
        ".meas tran direct_2 integ i(vprobe) from=[dict get $at at_upper_2] to=[dict get $at at_lower_2]" \
        ".meas tran early_1 integ i(vprobe) from=${t0}n to=[dict get $at at_output_1]" \
        ".meas tran early_2 integ i(vprobe) from=${t1}n to=[dict get $at at_output_2]" \
        ".meas tran level_at_1 find v(B) at=[dict get $at at_output_1]" ".meas tran level_at_2 find v(B) at=[dict get $at at_output_2]"]
    set log [run_ngspice [file join $::run direct] [before_end $text $integrals]]
    set direct [::broscil::measure::read_log $log {direct_1 direct_2 early_1 early_2 level_at_1 level_at_2}]
    return [list [expr {[dict get $direct early_1] / [dict get $direct level_at_1] * 1e12}] \
        [expr {-[dict get $direct early_2] / ($vdd - [dict get $direct level_at_2]) * 1e12}] \
        [expr {[dict get $direct direct_1] / (0.6 * $vdd) * 1e12}] [expr {-[dict get $direct direct_2] / (0.6 * $vdd) * 1e12}]]
}

# Run the real pin and the capacitors
puts "capacitance.test: sg13g2_nand2_2 pin B at $slew ns into the drivers, $load pF on every output"
set case [nand_case B]
set deck [::broscil::decks::capacitance $case $corner $slew $load $window sg13g2_inv_1]
set figures [run_capacitance real $case $deck]
puts "capacitance.test: pin B rise [format %.6g [dict get $figures rise]] pF, fall [format %.6g [dict get $figures fall]] pF, slew window [format %.6g [dict get $figures slew_rise]] and [format %.6g [dict get $figures slew_fall]] pF, whole edge [format %.6g [dict get $figures swing_rise]] and [format %.6g [dict get $figures swing_fall]] pF"
set t1 [expr {[dict get $window t0] + [dict get $window first]}]
lassign [direct_capacitance $deck [dict get $corner voltage] [dict get $window t0] $t1] direct(rise) direct(fall) direct(slew_rise) direct(slew_fall)
puts "capacitance.test: the probe's current integrated by the output's crossings gives [format %.6g $direct(rise)] and [format %.6g $direct(fall)] pF, between the pin's slew crossings [format %.6g $direct(slew_rise)] and [format %.6g $direct(slew_fall)] pF"
set capacitor [run_capacitance capacitor $case [capacitor_pin $deck 0.004]]
puts "capacitance.test: a 0.004 pF capacitor reads [format %.6g [dict get $capacitor rise]] pF rising, [format %.6g [dict get $capacitor fall]] pF falling, [format %.6g [dict get $capacitor swing_rise]] and [format %.6g [dict get $capacitor swing_fall]] pF over the whole edges"
set past [run_capacitance past $case [capacitor_pin $deck [expr {0.004 * (1.0 + 1.5 * $tolerance)}]]]
puts "capacitance.test: a capacitor 0.15 % past 0.004 pF reads [format %.6g [dict get $past rise]] pF"

test capacitance-1.1 {rising input: a capacitor reads its own value} -body {
    dict get $capacitor rise
} -match near -result [list 0.004 $tolerance]

test capacitance-1.2 {falling input: a capacitor reads its own value} -body {
    dict get $capacitor fall
} -match near -result [list 0.004 $tolerance]

test capacitance-1.12 {a capacitor's slew window reads its value on each edge} -body {
    list [near [list 0.004 $tolerance] [dict get $capacitor slew_rise]] [near [list 0.004 $tolerance] [dict get $capacitor slew_fall]]
} -result {1 1}

test capacitance-1.3 {a capacitor's whole edge reads its value on each edge} -body {
    list [near [list 0.004 $tolerance] [dict get $capacitor swing_rise]] [near [list 0.004 $tolerance] [dict get $capacitor swing_fall]]
} -result {1 1}

test capacitance-1.4 {a capacitor 1.5 times the tolerance past 0.004 pF misses it} -body {
    near [list 0.004 $tolerance] [dict get $past rise]
} -result 0

test capacitance-1.9 {rising input: the real pin's figure is the probe's charge by the output's crossing} -body {
    dict get $figures rise
} -match near -result [list $direct(rise) $tolerance]

test capacitance-1.10 {falling input: the real pin's figure is the probe's charge by the output's crossing} -body {
    dict get $figures fall
} -match near -result [list $direct(fall) $tolerance]

test capacitance-1.11 {each edge's direct charge misses the other edge's figure} -body {
    list [near [list $direct(rise) $tolerance] [dict get $figures fall]] [near [list $direct(fall) $tolerance] [dict get $figures rise]]
} -result {0 0}

test capacitance-1.13 {each edge's slew window is the probe's charge between the pin's own crossings} -body {
    list [near [list $direct(slew_rise) $tolerance] [dict get $figures slew_rise]] [near [list $direct(slew_fall) $tolerance] [dict get $figures slew_fall]] \
        [near [list $direct(slew_rise) $tolerance] [dict get $figures slew_fall]] [near [list $direct(slew_fall) $tolerance] [dict get $figures slew_rise]]
} -result {1 1 0 0}

test capacitance-1.5 {the pin lies between 1 and 10 fF, as the gates of a two-input NAND of strength 2 do} -body {
    expr {[dict get $figures rise] > 0.001 && [dict get $figures rise] < 0.01}
} -result 1

test capacitance-1.6 {the real pin's rise and fall differ by more than twenty times the tolerance} -body {
    expr {abs([dict get $figures rise] / [dict get $figures fall] - 1.0) > 20 * $tolerance}
} -result 1

test capacitance-1.7 {the whole edge holds more charge than the slew window's share, the Miller charge} -body {
    expr {[dict get $figures swing_fall] > [dict get $figures slew_fall]}
} -result 1

test capacitance-1.8 {the pin's edge comes from the second driver stage, not from the source} -body {
    list [regexp -line {^vprobe drive B 0$} $deck] [regexp -line {^vsource source 0 pwl} $deck] \
        [llength [regexp -all -inline -line {^xsecond_[123] } $deck]] [llength [regexp -all -inline -line {^csecond_[123] } $deck]]
} -result {1 1 3 3}

test capacitance-2.1 {a missing driver cell fails} -body {
    ::broscil::decks::capacitance $case $corner $slew $load $window sg13g2_nokit_1
} -returnCodes error -match glob -result {*sg13g2_nokit_1*}

test capacitance-2.2 {a pin held off its rail by a resistor fails} -body {
    set text [string map [list "vprobe drive B 0" "vprobe drive B 0\nrstuck B 0 100k"] $deck]
    run_capacitance stuck $case $text
} -returnCodes error -match glob -result {*capacitance window 1 ends with the pin at*}

cleanupTests
