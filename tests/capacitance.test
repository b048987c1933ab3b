# Pin capacitance against an ideal capacitor on the same ramp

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

# Drive an ideal capacitor of each measured value on the same ramp
# Its charge must equal the charge that the pin drew in the characteriser's own run, so a
# wrong scale, sign or edge in turning charge into capacitance shows here.
set deck [::broscil::read_text [file join $test_root tests cases ideal_capacitor.sp]]
set t0 [dict get $window t0]
set t1 [expr {$t0 + [dict get $window first]}]
set tstop [expr {$t1 + [dict get $window second]}]
set seconds {value {format %.6e [expr {$value * 1e-9}]}}
foreach edge {rise fall} measure {pin_1 pin_2} {
    set capacitance [dict get $figures capacitance_$edge]
    set text [string map [list @VDD@ 1.2 @CAPACITANCE@ [format %.6e [expr {$capacitance * 1e-12}]] \
        @RAMP_1@ [apply $seconds [expr {$slew / 0.6}]] @RAMP_2@ [apply $seconds [expr {$slew / 0.6}]] \
        @T0@ [apply $seconds $t0] @T1@ [apply $seconds $t1] @TSTOP@ [apply $seconds $tstop] \
        @STEP@ [apply $seconds [dict get $window step]]] $deck]
    set log [run_ngspice [file join $run ideal_$edge] $text]
    set ideal($edge) [dict get [::broscil::measure::read_log $log {pin_1 pin_2}] $measure]
    set drawn($edge) [dict get $raw $measure]
    puts "capacitance.test: $edge [format %.6g $capacitance] pF; the pin drew [format %.6g $drawn($edge)] C, the ideal capacitor [format %.6g $ideal($edge)] C"
}

test capacitance-1.1 {rising input: the ideal capacitor draws the pin's charge} -body {
    set ideal(rise)
} -match near -result [list $drawn(rise) 0.005]

test capacitance-1.2 {falling input: the ideal capacitor returns the pin's charge} -body {
    set ideal(fall)
} -match near -result [list $drawn(fall) 0.005]

test capacitance-1.3 {the pin lies between 1 and 10 fF, as an inverter's gate does} -body {
    expr {[dict get $figures capacitance_rise] > 0.001 && [dict get $figures capacitance_rise] < 0.01}
} -result 1

cleanupTests
