# Pin capacitance per edge against an ideal capacitor on the same edges

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Read sg13g2_nand2_2 beside the inverter
# Pin A with B high draws clearly more charge on its falling edge than on its rising one
# (4.93 and 4.63 fF at 96.6 ps and 23.4 fF, 6 % apart), so a capacitor of the other edge's
# value misses; inv_1 A's edges differ by 1 %, mux2_1 S's by 4.3 % at most.
setup_characteriser
::broscil::define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template test_ds1 sg13g2_nand2_2
::broscil::read_cells -config signoff/broscil.toml sg13g2_nand2_2
set cell sg13g2_nand2_2
set pin A
set side {B 1}
set tolerance 0.001

# Run the characteriser's capacitance point
set run [file join $test_root build tests capacitance]
set slew [::broscil::get_var capacitance_slew]
set load [::broscil::get_var capacitance_load]
puts "capacitance.test: $cell pin $pin, side {$side}, at $slew ns, $load pF"
set point [cell_point $run $cell $pin $side $slew $load]
set figures [dict get $point figures]
set window [dict get $point window]
set raw [dict get $point raw]

# Time the slew thresholds of both input edges
set deck [::broscil::read_text [file join $test_root tests cases ideal_capacitor.sp]]
set shape [::broscil::driver_waveform]
set t0 [dict get $window t0]
set t1 [expr {$t0 + [dict get $window first]}]
set tstop [expr {$t1 + [dict get $window second]}]
foreach {edge start direction} [list 1 $t0 rise 2 $t1 fall] {
    set scale [::broscil::waveform::scale $shape $slew $direction]
    set from($edge) [expr {$start + $scale * [::broscil::waveform::time_at $shape 0.2]}]
    set to($edge) [expr {$start + $scale * [::broscil::waveform::time_at $shape 0.8]}]
}

# Drive an ideal capacitor of a value with the same edges
# Returns its charge between the slew thresholds of the rising and the falling edge.
proc ideal_charges {name capacitance} {
    global deck shape slew t0 t1 tstop from to window run
    set text [string map [list @VDD@ 1.2 @CAPACITANCE@ [format %.6e [expr {$capacitance * 1e-12}]] \
        @SOURCE@ [::broscil::waveform::pwl $shape $slew [list $t0 rise $t1 fall] 1.2] \
        @T0@ [::broscil::decks::seconds $t0] @T1@ [::broscil::decks::seconds $t1] \
        @PIN_FROM_1@ [::broscil::decks::seconds $from(1)] @PIN_TO_1@ [::broscil::decks::seconds $to(1)] \
        @PIN_FROM_2@ [::broscil::decks::seconds $from(2)] @PIN_TO_2@ [::broscil::decks::seconds $to(2)] \
        @TSTOP@ [::broscil::decks::seconds $tstop] \
        @STEP@ [::broscil::decks::seconds [dict get $window step]]] $deck]
    set log [run_ngspice [file join $run ideal_$name] $text]
    set charges [::broscil::measure::read_log $log {pin_1 pin_2}]
    return [list [dict get $charges pin_1] [dict get $charges pin_2]]
}

# Compare each edge's capacitor with the pin, on its own edge and on the other
# Its charge between the slew thresholds of its own input edge must equal the charge that
# the pin drew there in the characteriser's run, so a wrong scale, sign, window or edge in
# turning charge into capacitance shows here. The same run's other edge is the swapped case.
set drawn(rise) [dict get $raw pin_1]
set drawn(fall) [dict get $raw pin_2]
lassign [ideal_charges rise [dict get $figures capacitance_rise]] ideal(rise) swapped(fall)
lassign [ideal_charges fall [dict get $figures capacitance_fall]] swapped(rise) ideal(fall)
foreach edge {rise fall} {
    puts "capacitance.test: $edge [format %.6g [dict get $figures capacitance_$edge]] pF; the pin drew [format %.6g $drawn($edge)] C, its capacitor [format %.6g $ideal($edge)] C, the other edge's capacitor [format %.6g $swapped($edge)] C"
}

# Run a capacitor just past the tolerance
# The rising value raised by 1.5 times the tolerance must miss the rising edge's charge.
set past [expr {[dict get $figures capacitance_rise] * (1.0 + 1.5 * $tolerance)}]
lassign [ideal_charges past $past] past_rise
puts "capacitance.test: a capacitor of [format %.6g $past] pF, [format %.3g [expr {150.0 * $tolerance}]] % past the rising value, drew [format %.6g $past_rise] C"

test capacitance-1.1 {rising input: the ideal capacitor draws the pin's charge} -body {
    set ideal(rise)
} -match near -result [list $drawn(rise) $tolerance]

test capacitance-1.2 {falling input: the ideal capacitor returns the pin's charge} -body {
    set ideal(fall)
} -match near -result [list $drawn(fall) $tolerance]

test capacitance-1.3 {the pin lies between 1 and 10 fF, as the gates of a two-input NAND of strength 2 do} -body {
    expr {[dict get $figures capacitance_rise] > 0.001 && [dict get $figures capacitance_rise] < 0.01}
} -result 1

test capacitance-1.6 {the whole edge holds more charge than the slew window's share, the Miller charge} -body {
    expr {[dict get $figures capacitance_swing_rise] > 1.1 * [dict get $figures capacitance_rise]}
} -result 1

test capacitance-1.4 {rise and fall differ by more than twenty times the comparison's tolerance} -body {
    expr {abs([dict get $figures capacitance_rise] / [dict get $figures capacitance_fall] - 1.0) > 20 * $tolerance}
} -result 1

test capacitance-1.5 {rising input: the falling value's capacitor misses the pin's charge} -body {
    near [list $drawn(rise) $tolerance] $swapped(rise)
} -result 0

test capacitance-1.7 {falling input: the rising value's capacitor misses the pin's charge} -body {
    near [list $drawn(fall) $tolerance] $swapped(fall)
} -result 0

test capacitance-1.8 {rising input: a capacitor 1.5 times the tolerance past the pin's misses its charge} -body {
    near [list $drawn(rise) $tolerance] $past_rise
} -result 0

test capacitance-2.1 {a side state that does not sensitise the pin is refused} -body {
    cell_point $run $cell $pin {B 0} $slew $load
} -returnCodes error -result "cell_point: sg13g2_nand2_2 A has no sensitising side {B 0}; its sides are B 1"

test capacitance-2.2 {a pin that the cell does not have is refused} -body {
    cell_point $run $cell C $side $slew $load
} -returnCodes error -result "cell_point: sg13g2_nand2_2 has no arc from pin C"

cleanupTests
