# Deck templates

namespace eval ::broscil::decks {}

# Fill a deck template
# Every @NAME@ in the template must have a value, and every value a place.
proc ::broscil::decks::fill {template mapping} {
    set path [file join $::broscil::root decks $template]
    set text [::broscil::read_text $path]
    set pairs {}
    dict for {name value} $mapping {
        if {[string first @$name@ $text] < 0} {
            ::broscil::fail "deck $template has no place for @$name@" DECK
        }
        lappend pairs @$name@ $value
    }
    set text [string map $pairs $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        ::broscil::fail "deck $template: $left has no value" DECK
    }
    return $text
}

# Write seconds for a deck
proc ::broscil::decks::seconds {nanoseconds} {
    return [format %.6e [expr {$nanoseconds * 1e-9}]]
}

# Build an arc deck
# Slew and times in ns, load in pF; the window gives t0, both edge windows and the step.
proc ::broscil::decks::arc {case corner slew load window} {
    set cell [::broscil::cell [dict get $case cell]]
    set vdd [dict get $corner voltage]
    set related [dict get $case related]
    set output [dict get $case output]
    set sense [dict get $case sense]

    # Name both edges
    # The related pin rises first, so the output rises first on a positive sense.
    set out_1 [expr {$sense eq "positive" ? "rise" : "fall"}]
    set out_2 [expr {$sense eq "positive" ? "fall" : "rise"}]
    set ramp_1 [expr {$slew / ([::broscil::get_var slew_upper_rise] - [::broscil::get_var slew_lower_rise])}]
    set ramp_2 [expr {$slew / ([::broscil::get_var slew_upper_fall] - [::broscil::get_var slew_lower_fall])}]
    set t0 [dict get $window t0]
    set t1 [expr {$t0 + [dict get $window first]}]
    set tstop [expr {$t1 + [dict get $window second]}]

    # Tie the side pins
    set sides {}
    foreach {pin value} [dict get $case side] {
        lappend sides "vside_$pin $pin 0 [expr {$value ? {{vdd}} : 0}]"
    }

    set mapping [dict create \
        CELL [dict get $cell name] RELATED $related OUTPUT $output \
        SIDE [expr {[llength [dict get $case side]] ? [dict get $case side] : "none"}] \
        SLEW [seconds $slew] LOAD [format %.6e [expr {$load * 1e-12}]] \
        PROCESS [dict get $corner process] NETLIST [dict get $cell netlist_text] \
        TEMPERATURE [dict get $corner temperature] VDD $vdd \
        RAMP_1 [seconds $ramp_1] RAMP_2 [seconds $ramp_2] \
        T0 [seconds $t0] T1 [seconds $t1] TSTOP [seconds $tstop] \
        START 0 END {{vdd}} START_NAME low \
        SIDES [join $sides \n] PORTS [dict get $cell ports] STEP [seconds [dict get $window step]] \
        IN_1_V [voltage delay_inp_rise $vdd] DIR_IN_1 rise \
        IN_2_V [voltage delay_inp_fall $vdd] DIR_IN_2 fall \
        OUT_1_V [voltage delay_out_$out_1 $vdd] DIR_OUT_1 $out_1 \
        LOWER_1_V [voltage slew_lower_$out_1 $vdd] UPPER_1_V [voltage slew_upper_$out_1 $vdd] \
        OUT_2_V [voltage delay_out_$out_2 $vdd] DIR_OUT_2 $out_2 \
        LOWER_2_V [voltage slew_lower_$out_2 $vdd] UPPER_2_V [voltage slew_upper_$out_2 $vdd]]
    return [fill char/arc.sp $mapping]
}

# Turn a threshold into volts
proc ::broscil::decks::voltage {name vdd} {
    return [format %.6g [expr {[::broscil::get_var $name] * $vdd}]]
}

# Build a leakage deck
proc ::broscil::decks::leakage {cell_name corner state} {
    set cell [::broscil::cell $cell_name]
    set sources {}
    set measures {}
    set words {}
    foreach {pin value} $state {
        lappend sources "vinput_$pin $pin 0 [expr {$value ? {{vdd}} : 0}]"
        lappend measures ".meas dc input_[string tolower $pin] find i(vinput_$pin) at=0"
        lappend words $pin=$value
    }
    set mapping [dict create CELL $cell_name STATE [join $words] \
        PROCESS [dict get $corner process] NETLIST [dict get $cell netlist_text] \
        TEMPERATURE [dict get $corner temperature] VDD [dict get $corner voltage] \
        INPUTS [join $sources \n] INPUT_MEASURES [join $measures \n] PORTS [dict get $cell ports]]
    return [fill char/leakage.sp $mapping]
}

# namespace ::broscil::decks
