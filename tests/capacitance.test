# Pin capacitance per edge against an ideal capacitor on the same edges

source [file join [file dirname [file normalize [info script]]] common.tcl]

setup_characteriser
set run [file join $test_root build tests capacitance]
set slew [::broscil::get_var capacitance_slew]
set load [::broscil::get_var capacitance_load]
puts "capacitance.test: sg13g2_inv_1 pin A at $slew ns, $load pF"
set point [inverter_point $run $slew $load]
set figures [dict get $point figures]
set window [dict get $point window]
set raw [dict get $point raw]

# Drive an ideal capacitor of each measured value with the same edges
# Its charge between the slew thresholds of each input edge must equal the charge that the
# pin drew there in the characteriser's own run, so a wrong scale, sign, window or edge in
# turning charge into capacitance shows here. The pin's rise and fall differ by more than
# the tolerance.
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
foreach edge {rise fall} measure {pin_1 pin_2} {
    set capacitance [dict get $figures capacitance_$edge]
    set text [string map [list @VDD@ 1.2 @CAPACITANCE@ [format %.6e [expr {$capacitance * 1e-12}]] \
        @SOURCE@ [::broscil::waveform::pwl $shape $slew [list $t0 rise $t1 fall] 1.2] \
        @T0@ [::broscil::decks::seconds $t0] @T1@ [::broscil::decks::seconds $t1] \
        @PIN_FROM_1@ [::broscil::decks::seconds $from(1)] @PIN_TO_1@ [::broscil::decks::seconds $to(1)] \
        @PIN_FROM_2@ [::broscil::decks::seconds $from(2)] @PIN_TO_2@ [::broscil::decks::seconds $to(2)] \
        @TSTOP@ [::broscil::decks::seconds $tstop] \
        @STEP@ [::broscil::decks::seconds [dict get $window step]]] $deck]
    set log [run_ngspice [file join $run ideal_$edge] $text]
    set ideal($edge) [dict get [::broscil::measure::read_log $log {pin_1 pin_2}] $measure]
    set drawn($edge) [dict get $raw $measure]
    puts "capacitance.test: $edge [format %.6g $capacitance] pF; the pin drew [format %.6g $drawn($edge)] C, the ideal capacitor [format %.6g $ideal($edge)] C"
}

test capacitance-1.1 {rising input: the ideal capacitor draws the pin's charge} -body {
    set ideal(rise)
} -match near -result [list $drawn(rise) 0.001]

test capacitance-1.2 {falling input: the ideal capacitor returns the pin's charge} -body {
    set ideal(fall)
} -match near -result [list $drawn(fall) 0.001]

test capacitance-1.3 {the pin lies between 1 and 10 fF, as an inverter's gate does} -body {
    expr {[dict get $figures capacitance_rise] > 0.001 && [dict get $figures capacitance_rise] < 0.01}
} -result 1

test capacitance-1.6 {the whole edge holds more charge than the slew window's share, the Miller charge} -body {
    expr {[dict get $figures capacitance_swing_rise] > 1.1 * [dict get $figures capacitance_rise]}
} -result 1

test capacitance-1.4 {rise and fall differ by more than five times the comparison's tolerance} -body {
    expr {abs([dict get $figures capacitance_rise] / [dict get $figures capacitance_fall] - 1.0) > 0.005}
} -result 1

test capacitance-1.5 {the rising capacitor's charge is not the falling pin's} -body {
    expr {abs($ideal(rise) + $drawn(fall)) > 0.005 * abs($drawn(fall))}
} -result 1

cleanupTests
