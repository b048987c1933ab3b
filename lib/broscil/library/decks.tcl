# Deck templates

namespace eval ::broscil::decks {}

# Fill a deck template
# Every @NAME@ in the template must have a value, and every value a place. A relative
# template lies under decks/.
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
# The related pin rises at t0 and falls at t1 in the driver waveform.
proc ::broscil::decks::arc {case corner slew load window} {
    set cell [::broscil::cell [dict get $case cell]]
    set vdd [dict get $corner voltage]
    set related [dict get $case related]
    set output [dict get $case output]
    set sense [dict get $case sense]
    set shape [::broscil::driver_waveform]

    # Name both edges
    # The related pin rises first, so the output rises first on a positive sense.
    set out_1 [expr {$sense eq "positive" ? "rise" : "fall"}]
    set out_2 [expr {$sense eq "positive" ? "fall" : "rise"}]
    set t0 [dict get $window t0]
    set t1 [expr {$t0 + [dict get $window first]}]
    set tstop [expr {$t1 + [dict get $window second]}]
    set edge_1 [::broscil::waveform::duration $shape $slew rise]
    set edge_2 [::broscil::waveform::duration $shape $slew fall]
    if {$edge_1 >= [dict get $window first] || $edge_2 >= [dict get $window second]} {
        ::broscil::fail "arc deck: the input edges of $edge_1 and $edge_2 ns do not fit the windows of [dict get $window first] and [dict get $window second] ns" DECK
    }

    set mapping [dict create \
        CELL [dict get $cell name] RELATED $related OUTPUT $output \
        SIDE [expr {[llength [dict get $case side]] ? [dict get $case side] : "none"}] \
        SLEW [seconds $slew] LOAD [format %.6e [expr {$load * 1e-12}]] \
        PROCESS [dict get $corner process] NETLIST [dict get $cell netlist_text] \
        TEMPERATURE [dict get $corner temperature] VDD $vdd \
        WAVEFORM [dict get $shape name] EDGE_1 [seconds $edge_1] EDGE_2 [seconds $edge_2] \
        SOURCE [::broscil::waveform::pwl $shape $slew [list $t0 rise $t1 fall] $vdd] \
        T0 [seconds $t0] T1 [seconds $t1] TSTOP [seconds $tstop] \
        SETTLED_1 [seconds [expr {$t1 - [dict get $window step]}]] \
        SETTLED_2 [seconds [expr {$tstop - [dict get $window step]}]] \
        START_NAME low \
        SIDES [side_sources $case] PORTS [dict get $cell ports] STEP [seconds [dict get $window step]] \
        IN_1_V [voltage delay_inp_rise $vdd] DIR_IN_1 rise \
        IN_2_V [voltage delay_inp_fall $vdd] DIR_IN_2 fall \
        OUT_1_V [voltage delay_out_$out_1 $vdd] DIR_OUT_1 $out_1 \
        FROM_1_V [voltage slew_[expr {$out_1 eq "rise" ? "lower" : "upper"}]_$out_1 $vdd] \
        TO_1_V [voltage slew_[expr {$out_1 eq "rise" ? "upper" : "lower"}]_$out_1 $vdd] \
        OUT_2_V [voltage delay_out_$out_2 $vdd] DIR_OUT_2 $out_2 \
        FROM_2_V [voltage slew_[expr {$out_2 eq "rise" ? "lower" : "upper"}]_$out_2 $vdd] \
        TO_2_V [voltage slew_[expr {$out_2 eq "rise" ? "upper" : "lower"}]_$out_2 $vdd]]
    return [fill library/arc.sp $mapping]
}

# Build a capacitance deck
# Slew in ns, load in pF; the window gives t0, both edge windows and the step. The
# source rises at t0 and falls at t1, and two inverting stages bring the related pin up
# and down in the same order.
proc ::broscil::decks::capacitance {case corner slew load window driver} {
    set cell [::broscil::cell [dict get $case cell]]
    set vdd [dict get $corner voltage]
    set related [dict get $case related]
    set shape [::broscil::driver_waveform]
    set t0 [dict get $window t0]
    set t1 [expr {$t0 + [dict get $window first]}]
    set tstop [expr {$t1 + [dict get $window second]}]

    # Write both stages of the driver
    # The first stage drives the second and three more inputs; the second drives the
    # probe and three more. The three others of each stage carry the load.
    set input [lindex [dict get [::broscil::cell $driver] inputs] 0]
    set stages {}
    foreach {stage from to} {first source stage second stage drive} {
        lappend stages [::broscil::netlist::cell_line x$stage $driver $input $from $to]
        foreach other {1 2 3} {
            lappend stages [::broscil::netlist::cell_line x${stage}_$other $driver $input $to ${stage}_$other] \
                "c${stage}_$other ${stage}_$other 0 {load}"
        }
    }

    # Collect the netlists
    set netlists [list [dict get $cell netlist_text]]
    if {$driver ne [dict get $cell name]} {
        lappend netlists [dict get [::broscil::cell $driver] netlist_text]
    }

    set mapping [dict create \
        CELL [dict get $cell name] RELATED $related OUTPUT [dict get $case output] DRIVER $driver \
        SIDE [expr {[llength [dict get $case side]] ? [dict get $case side] : "none"}] \
        SLEW [seconds $slew] LOAD [format %.6e [expr {$load * 1e-12}]] \
        PROCESS [dict get $corner process] TEMPERATURE [dict get $corner temperature] VDD $vdd \
        NETLISTS [join $netlists \n] WAVEFORM [dict get $shape name] \
        SOURCE [::broscil::waveform::pwl $shape $slew [list $t0 rise $t1 fall] $vdd] \
        SIDES [side_sources $case] STAGES [join $stages \n] PORTS [dict get $cell ports] \
        STEP [seconds [dict get $window step]] TSTOP [seconds $tstop] T0 [seconds $t0] T1 [seconds $t1] \
        SETTLED_1 [seconds [expr {$t1 - [dict get $window step]}]] \
        SETTLED_2 [seconds [expr {$tstop - [dict get $window step]}]] \
        LOWER_1_V [voltage slew_lower_rise $vdd] UPPER_1_V [voltage slew_upper_rise $vdd] \
        UPPER_2_V [voltage slew_upper_fall $vdd] LOWER_2_V [voltage slew_lower_fall $vdd]]

    # Name the output's edge in each window
    # The pin rises in the first window; a negative arc's output falls there.
    set edges [expr {[dict get $case sense] eq "positive" ? {rise fall} : {fall rise}}]
    foreach window {1 2} edge $edges {
        dict set mapping OUTPUT_${window}_EDGE $edge
        dict set mapping OUTPUT_${window}_V [voltage delay_out_$edge $vdd]
    }
    return [fill library/capacitance.sp $mapping]
}

# Tie a case's side pins
# One source a pin, at VDD or ground.
proc ::broscil::decks::side_sources {case} {
    set sides {}
    foreach {pin value} [dict get $case side] {
        lappend sides "vside_$pin $pin 0 [expr {$value ? {{vdd}} : 0}]"
    }
    return [join $sides \n]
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
    return [fill library/leakage.sp $mapping]
}

# namespace ::broscil::decks
