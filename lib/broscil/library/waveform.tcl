# Driver waveform

namespace eval ::broscil {
    namespace export set_driver_waveform driver_waveform measure_waveforms choose_waveform \
        write_waveform write_waveform_report
    variable driver_waveform {}
}

namespace eval ::broscil::waveform {
    variable shares {0.01 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.99}
}

# Set the driver waveform
# Shares of the swing from 0 to 1, each with its time in units of the 20 to 80 % time; the
# times start at 0. Every input edge that Broscil simulates has this shape.
proc ::broscil::set_driver_waveform {args} {
    variable driver_waveform
    lassign [parse_args set_driver_waveform $args {-shares -times -source} {}] options positional
    if {[llength $positional] != 1} {
        fail "set_driver_waveform: give one waveform name"
    }
    require_keys set_driver_waveform $options {-shares -times}
    set name [lindex $positional 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "set_driver_waveform: '$name' is not a Liberty name" WAVEFORM
    }
    set shape [waveform::check $name [dict get $options -shares] [dict get $options -times]]
    dict set shape source [expr {[dict exists $options -source] ? [dict get $options -source] : ""}]
    set driver_waveform $shape
    return $name
}

# Return the driver waveform
proc ::broscil::driver_waveform {} {
    variable driver_waveform
    if {$driver_waveform eq ""} {
        fail "no driver waveform is set; call set_driver_waveform" WAVEFORM
    }
    return $driver_waveform
}

# Check a waveform's points
# Shares run from 0 to 1 and times from 0, both strictly rising: a flat or backward
# step would make a source that stalls or runs back.
proc ::broscil::waveform::check {name shares times} {
    if {[llength $shares] < 3 || [llength $shares] != [llength $times]} {
        ::broscil::fail "waveform $name: [llength $shares] shares and [llength $times] times; give at least three pairs" WAVEFORM
    }
    foreach label {share time} values [list $shares $times] {
        set previous {}
        foreach value $values {
            if {![::broscil::is_number $value]} {
                ::broscil::fail "waveform $name: $label '$value' is not a number" WAVEFORM
            }
            if {$previous ne "" && $value <= $previous} {
                ::broscil::fail "waveform $name: $label $value follows $previous; the ${label}s must rise" WAVEFORM
            }
            set previous $value
        }
    }
    if {[lindex $shares 0] != 0 || [lindex $shares end] != 1} {
        ::broscil::fail "waveform $name: the shares run from [lindex $shares 0] to [lindex $shares end], not from 0 to 1" WAVEFORM
    }
    if {[lindex $times 0] != 0} {
        ::broscil::fail "waveform $name: the times start at [lindex $times 0], not at 0" WAVEFORM
    }
    return [dict create name $name shares $shares times $times]
}

# Find the time at a share
# Linear between points, as the source is.
proc ::broscil::waveform::time_at {shape share} {
    set shares [dict get $shape shares]
    set times [dict get $shape times]
    set position [::broscil::table::interval $shares $share "waveform [dict get $shape name]"]
    set low [lindex $shares $position]
    set high [lindex $shares $position+1]
    set fraction [expr {($share - $low) / double($high - $low)}]
    return [expr {[lindex $times $position] + $fraction * ([lindex $times $position+1] - [lindex $times $position])}]
}

# Return the scale from a slew to the waveform's time
# The slew is the time between the lower and upper slew thresholds of the edge.
proc ::broscil::waveform::scale {shape slew direction} {
    set lower [time_at $shape [::broscil::get_var slew_lower_$direction]]
    set upper [time_at $shape [::broscil::get_var slew_upper_$direction]]
    return [expr {$slew / ($upper - $lower)}]
}

# Return an edge's whole duration
proc ::broscil::waveform::duration {shape slew direction} {
    return [expr {[scale $shape $slew $direction] * [lindex [dict get $shape times] end]}]
}

# List an edge's points
# Times in ns from the edge's start, voltages in V. A falling edge runs the shares
# down from the upper rail.
proc ::broscil::waveform::edge {shape slew direction start vdd} {
    set scale [scale $shape $slew $direction]
    set points {}
    foreach share [dict get $shape shares] time [dict get $shape times] {
        set level [expr {$direction eq "rise" ? $share : 1.0 - $share}]
        lappend points [expr {$start + $scale * $time}] [expr {$level * $vdd}]
    }
    return $points
}

# Write a source's PWL points in seconds
# Edges is a list of start time and direction pairs in ns; the source starts at the
# rail that the first edge leaves.
proc ::broscil::waveform::pwl {shape slew edges vdd} {
    set first [lindex $edges 1]
    set points [list 0 [expr {$first eq "rise" ? 0.0 : $vdd}]]
    set previous 0.0
    foreach {start direction} $edges {
        if {$direction ni {rise fall}} {
            ::broscil::fail "waveform pwl: edge direction '$direction' is not rise or fall" WAVEFORM
        }
        if {$start <= $previous} {
            ::broscil::fail "waveform pwl: an edge at $start ns starts before the last one ends at $previous ns" WAVEFORM
        }
        lappend points {*}[edge $shape $slew $direction $start $vdd]
        set previous [lindex $points end-1]
    }
    set words {}
    foreach {time value} $points {
        lappend words [format %.6e [expr {$time * 1e-9}]] [format %.6g $value]
    }
    return [join $words]
}

# Name a share's measure
proc ::broscil::waveform::measure_name {direction share} {
    return [format %s_%02d $direction [expr {round($share * 100)}]]
}

# Build one waveform deck
# Three stages of one arc of the cell, side pins tied to the rails; times in ns, load in pF.
proc ::broscil::waveform::deck {cell_name arc corner slew load} {
    variable shares
    set cell [::broscil::cell $cell_name]
    set vdd [dict get $corner voltage]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set side [dict get [lindex [dict get $arc sides] 0] side]

    # Time both input edges
    # Each half window holds the stages' delays and the output's tail to 99 %.
    set half [expr {0.5 + 80.0 * $load}]
    set start [expr {0.05}]
    set ramp [expr {$slew / ([::broscil::get_var slew_upper_rise] - [::broscil::get_var slew_lower_rise])}]
    set back [expr {$start + $half}]
    set stop [expr {$back + $half}]
    set source [list 0 0 [::broscil::decks::seconds $start] 0 \
        [::broscil::decks::seconds [expr {$start + $ramp}]] $vdd \
        [::broscil::decks::seconds $back] $vdd [::broscil::decks::seconds [expr {$back + $ramp}]] 0]

    # Wire the stages
    # The middle stage's output, stage_3, follows the input's direction, since two
    # stages of one sense make a positive chain.
    set stages {}
    foreach number {1 2 3} {
        set ports {}
        foreach port [dict get $cell ports] {
            if {$port eq $related} {
                lappend ports stage_$number
            } elseif {$port eq $output} {
                lappend ports stage_[expr {$number + 1}]
            } elseif {[dict exists $side $port]} {
                lappend ports [expr {[dict get $side $port] ? "VDD" : "VSS"}]
            } elseif {$port in {VDD VSS}} {
                lappend ports $port
            } else {
                ::broscil::fail "waveform deck: $cell_name port $port is neither related, output, side nor supply" WAVEFORM
            }
        }
        lappend stages "xstage_$number [join $ports] $cell_name"
    }

    # Time every share of both output edges
    set measures {}
    foreach share $shares {
        lappend measures ".meas tran [measure_name rise $share] when v(stage_3)=[format %.6g [expr {$share * $vdd}]] rise=1 td=[::broscil::decks::seconds $start]"
    }
    foreach share $shares {
        lappend measures ".meas tran [measure_name fall $share] when v(stage_3)=[format %.6g [expr {(1.0 - $share) * $vdd}]] fall=1 td=[::broscil::decks::seconds $back]"
    }
    set mapping [dict create CELL $cell_name RELATED $related OUTPUT $output \
        SIDE [expr {[llength $side] ? $side : "none"}] LOAD [format %.6e [expr {$load * 1e-12}]] \
        PROCESS [dict get $corner process] TEMPERATURE [dict get $corner temperature] \
        NETLIST [dict get $cell netlist_text] VDD $vdd SOURCE [join $source] \
        STAGES [join $stages \n] STEP [::broscil::decks::seconds [expr {2.0 * $half / 10000.0}]] \
        TSTOP [::broscil::decks::seconds $stop] MEASURES [join $measures \n]]
    return [::broscil::decks::fill library/waveform.sp $mapping]
}

# Measure gate output edges
# Each cell's first arc, in its first side state, drives a stage of its own kind and a
# lumped load; loads in pF, the first stage's input ramp in ns. Returns one entry an
# edge: cell, load, direction and the time in ns at each share.
proc ::broscil::measure_waveforms {args} {
    variable root
    lassign [parse_args measure_waveforms $args {-cells -loads -slew -run -workers} {}] options positional
    require_keys measure_waveforms $options {-cells -loads -slew}
    set corner [current_corner]
    set run [expr {[dict exists $options -run] ? [dict get $options -run] : [file join $root build waveform [dict get $corner name]]}]
    set workers [expr {[dict exists $options -workers] ? [dict get $options -workers] : [jobs::cores]}]
    check_positive measure_waveforms -slew [dict get $options -slew]
    set expected {}
    foreach direction {rise fall} {
        foreach share $waveform::shares {
            lappend expected [waveform::measure_name $direction $share]
        }
    }

    # Run one deck a cell and load
    set jobs {}
    set plan {}
    foreach name [dict get $options -cells] {
        set arc [lindex [cell_arcs $name] 0]
        foreach load [dict get $options -loads] {
            check_positive measure_waveforms -loads $load
            set job [jobs::prepare $run [waveform::deck $name $arc $corner [dict get $options -slew] $load] $expected]
            lappend jobs $job
            lappend plan $name $load [dict get $job key]
        }
    }
    set results [jobs::run $jobs -workers $workers -label "waveform [dict get $corner name]"]

    # Collect each edge's times
    set edges {}
    foreach {name load key} $plan {
        foreach direction {rise fall} {
            set times [lmap share $waveform::shares {
                expr {[dict get $results $key [waveform::measure_name $direction $share]] * 1e9}
            }]
            lappend edges [dict create cell $name load $load direction $direction times $times]
        }
    }
    return $edges
}

# Normalise an edge's times
# Time from the 50 % point in units of the 20 to 80 % time.
proc ::broscil::waveform::normalise {times} {
    variable shares
    if {[llength $times] != [llength $shares]} {
        ::broscil::fail "waveform: [llength $times] times for [llength $shares] shares" WAVEFORM
    }
    foreach share $shares time $times {
        if {![::broscil::is_number $time]} {
            ::broscil::fail "waveform: time '$time' at share $share is not a number" WAVEFORM
        }
        set at($share) $time
    }
    set span [expr {$at(0.8) - $at(0.2)}]
    if {$span <= 0} {
        ::broscil::fail "waveform: the 20 to 80 % time $span ns is not positive" WAVEFORM
    }
    set previous {}
    foreach share $shares {
        if {$previous ne "" && $at($share) <= $previous} {
            ::broscil::fail "waveform: the edge reaches share $share at $at($share) ns, not after $previous ns" WAVEFORM
        }
        set previous $at($share)
    }
    return [lmap share $shares {expr {($at($share) - $at(0.5)) / $span}}]
}

# Choose the driver waveform from measured edges
# The median of the normalised times at each share; the ends at 0 and 100 % continue the
# first and last measured segments by a quarter of their length, since a gate's edge only
# nears its rails. Returns the shape and its scatter.
proc ::broscil::choose_waveform {name edges} {
    set shares $waveform::shares
    if {[llength $edges] == 0} {
        fail "choose_waveform: no measured edge" WAVEFORM
    }
    set normalised {}
    foreach edge $edges {
        lappend normalised [waveform::normalise [dict get $edge times]]
    }

    # Take the median at each share
    set middle {}
    foreach share $shares position [lsearch -all $shares *] {
        lappend middle [median [lmap times $normalised {lindex $times $position}]]
    }

    # Add the ends, shift to zero and scale to the 20 to 80 % time
    set first [expr {[lindex $middle 0] - ([lindex $middle 1] - [lindex $middle 0]) / 4.0}]
    set last [expr {[lindex $middle end] + ([lindex $middle end] - [lindex $middle end-1]) / 4.0}]
    set full [concat $first $middle $last]
    set span [expr {[lindex $middle [lsearch -exact $shares 0.8]] - [lindex $middle [lsearch -exact $shares 0.2]]}]
    set times [lmap time $full {format %.6g [expr {($time - $first) / $span}]}]
    set all_shares [concat 0 $shares 1]
    set shape [waveform::check $name $all_shares $times]

    # Measure the scatter about the chosen shape
    # Each edge is aligned at its 50 % point; the scatter is in units of its 20 to 80 % time.
    set centre [waveform::time_at $shape 0.5]
    set scatter {}
    foreach edge $edges times $normalised {
        set worst 0.0
        set worst_share {}
        foreach share $shares time $times {
            set difference [expr {$time - ([waveform::time_at $shape $share] - $centre)}]
            if {abs($difference) > abs($worst)} {
                set worst $difference
                set worst_share $share
            }
        }
        lappend scatter [dict merge $edge [dict create normalised $times worst $worst worst_share $worst_share]]
    }
    dict set shape scatter $scatter
    return $shape
}

# Write the driver waveform
# One Tcl file that the characteriser sources and one TOML file that signoff's
# configuration includes, both from the same shape.
proc ::broscil::write_waveform {shape tcl_path toml_path command} {
    set lines [list "# Driver waveform: the median normalised shape of the ring cells' output edges" \
        "# Generated by '$command'; do not edit. Times are in units of the 20 to 80 % time." "" \
        "set_driver_waveform [dict get $shape name] -source {$command} \\" \
        "    -shares {[dict get $shape shares]} \\" \
        "    -times {[dict get $shape times]}"]
    write_text $tcl_path [join $lines \n]\n
    set points [lmap share [dict get $shape shares] time [dict get $shape times] {format {[%s, %s]} $time $share}]
    set lines [list "# Driver waveform [dict get $shape name] for signoff: time in units of the 20 to 80 % time, share of swing" \
        "# Generated by '$command' with $tcl_path; do not edit." "" \
        "\[models\]" "waveform = \[[join $points {, }]\]"]
    write_text $toml_path [join $lines \n]\n
    return [list $tcl_path $toml_path]
}

# Read the waveform of signoff's configuration
proc ::broscil::waveform::read_toml {path} {
    set text [::broscil::read_text $path]
    if {![regexp -line {^waveform\s*=\s*\[(.*)\]\s*$} $text -> body]} {
        ::broscil::fail "$path has no waveform line" WAVEFORM
    }
    set shares {}
    set times {}
    foreach {- time share} [regexp -all -inline {\[\s*([^],]+)\s*,\s*([^]]+?)\s*\]} $body] {
        lappend times $time
        lappend shares $share
    }
    return [check toml $shares $times]
}

# Require a measured waveform to be the committed one
# The largest difference in normalised time must be at most 1e-4 of the 20 to 80 % time.
proc ::broscil::waveform::require_same {committed measured label} {
    set difference [difference $committed $measured]
    if {$difference > 1e-4} {
        ::broscil::fail "the driver waveform [dict get $committed name] differs from $label by [format %.3g $difference] in normalised time; rerun the main job" WAVEFORM
    }
    return $difference
}

# Compare two waveforms point by point
# Returns the largest difference in normalised time; different shares are an error.
proc ::broscil::waveform::difference {first second} {
    set same [expr {[llength [dict get $first shares]] == [llength [dict get $second shares]]}]
    foreach one [dict get $first shares] other [dict get $second shares] {
        if {$same && abs($one - $other) > 1e-9} {
            set same 0
        }
    }
    if {!$same} {
        ::broscil::fail "waveforms [dict get $first name] and [dict get $second name] have different shares: [dict get $first shares] against [dict get $second shares]" WAVEFORM
    }
    set largest 0.0
    foreach one [dict get $first times] other [dict get $second times] {
        set largest [expr {max($largest, abs($one - $other))}]
    }
    return $largest
}

# Write the waveform report
# Chains maps each label (the Liberty's kind) to its judged chains, one a load; before
# holds the straight-ramp Liberty's kit medians with the run that made them.
proc ::broscil::write_waveform_report {args} {
    lassign [parse_args write_waveform_report $args {-corner -shape -chains -signoff -reference -before -command} {}] options positional
    require_keys write_waveform_report $options {-corner -shape -chains -signoff -reference -before -command}
    if {[llength $positional] != 1} {
        fail "write_waveform_report: give one file"
    }
    set corner [dict get $options -corner]
    set shape [dict get $options -shape]
    set before [dict get $options -before]
    set signoff [dict get $options -signoff]
    set figure kit_median_error_${corner}_extracted_pct
    if {![dict exists $signoff figures $figure]} {
        fail "write_waveform_report: signoff's report has no figure $figure" REPORT
    }
    set split [reference_split [dict get $options -reference] $corner]

    # Write the title and the driver waveform's use
    set head [list "# Driver waveform at $corner" "" \
        "This report was written by the main job, `[dict get $options -command]`, run [run_stamp]. Every figure below comes from that run, except the straight-ramp Liberty's kit medians, which name their own run." "" \
        "Every table of Broscil's Liberty is simulated with its related pin driven by one shape, the driver waveform [dict get $shape name], scaled so that its 20 to 80 % time is the index slew. The Liberty declares it as `normalized_driver_waveform` and names it on every input pin; signoff simulates the same shape, from signoff/waveform.toml." ""]

    # Write each section
    return [write_lines write_waveform_report [lindex $positional 0] $head \
        [waveform_report_edges $shape] \
        [waveform_report_shape $shape] \
        [waveform_report_capacitance $corner] \
        [waveform_report_chains $corner [dict get $options -chains]] \
        [waveform_report_medians $corner $figure $before $signoff $split]]
}

# Tabulate the measured edges
# Returns the section's lines, as do the steps below.
proc ::broscil::waveform_report_edges {shape} {
    set shares $waveform::shares
    set percent {value {format %.0f [expr {100.0 * $value}]}}
    set edges [dict get $shape scatter]
    return [table "Measured edges" "Each ring cell's first arc drives a stage of its own kind and a lumped load; the middle of three stages is measured, its first stage driven by a 60 ps ramp. Times are from the edge's 50 % point in units of its 20 to 80 % time." \
        "Cell | Load | Output | [join [lmap share $shares {apply $percent $share}] { % | }] % | Worst against the chosen shape" \
        [lmap edge $edges {string cat "| [dict get $edge cell] | [format %g [expr {1e3 * [dict get $edge load]}]] fF | [dict get $edge direction] | [join [lmap time [dict get $edge normalised] {format %+.3f $time}] { | }] | [format %+.3f [dict get $edge worst]] at [apply $percent [dict get $edge worst_share]] % |"}]]
}

# Tabulate the chosen shape
# With each measured edge's worst scatter about it, between 10 and 90 % and between 1
# and 99 % of the swing.
proc ::broscil::waveform_report_shape {shape} {
    set shares $waveform::shares
    set percent {value {format %.0f [expr {100.0 * $value}]}}
    set edges [dict get $shape scatter]
    set centre [waveform::time_at $shape 0.5]
    set lines [section "Chosen shape" "The median of the measured edges at each share; the ends at 0 and 100 % continue the first and last measured segments by a quarter of their length, since a gate's edge only nears its rails. The lowest and highest columns are the measured edges' times moved to the shape's time axis at their 50 % point, in units of the 20 to 80 % time." "Share of swing | Time | Lowest measured | Highest measured | Rising edges' median | Falling edges' median"]
    foreach share [dict get $shape shares] time [dict get $shape times] {
        set position [lsearch -exact $shares $share]
        if {$position < 0} {
            lappend lines "| [apply $percent $share] % | [format %.4f $time] | | | | |"
            continue
        }
        set values [lmap edge $edges {expr {$centre + [lindex [dict get $edge normalised] $position]}}]
        set rising [lmap edge $edges {if {[dict get $edge direction] ne "rise"} continue; expr {$centre + [lindex [dict get $edge normalised] $position]}}]
        set falling [lmap edge $edges {if {[dict get $edge direction] ne "fall"} continue; expr {$centre + [lindex [dict get $edge normalised] $position]}}]
        lappend lines "| [apply $percent $share] % | [format %.4f $time] | [format %.4f [tcl::mathfunc::min {*}$values]] | [format %.4f [tcl::mathfunc::max {*}$values]] | [format %.4f [median $rising]] | [format %.4f [median $falling]] |"
    }
    lappend lines ""
    foreach {label low high} {"10 to 90 %" 0.1 0.9 "1 to 99 %" 0.01 0.99} {
        set worst 0.0
        foreach edge $edges {
            foreach share $shares time [dict get $edge normalised] {
                if {$share >= $low - 1e-9 && $share <= $high + 1e-9} {
                    set worst [expr {max($worst, abs($time - ([waveform::time_at $shape $share] - $centre)))}]
                }
            }
        }
        set scatter($label) $worst
    }
    lappend lines "Between 10 and 90 % of the swing every measured edge lies within [format %.3f $scatter(10 to 90 %)] of the chosen shape, in units of its 20 to 80 % time; between 1 and 99 % within [format %.3f $scatter(1 to 99 %)], the tails scattering most. Rising edges have longer upper tails than falling ones; one shape serves both, because signoff's configuration holds one." ""
    return $lines
}

# Tabulate the pin capacitance
proc ::broscil::waveform_report_capacitance {corner} {
    set data [library_data $corner]
    set lines [section "Pin capacitance" "Rise and fall are written: each edge's charge by the time the cell's output crosses its delay threshold, over the pin's swing by then; the largest over the side states. The pin is one of four inputs on the second of two stages of $char::capacitance_driver, the first driven by the driver waveform at [format %g [expr {1e3 * [get_var capacitance_slew]}]] ps, and the cell and every other input's cell carry [format %g [expr {1e3 * [get_var capacitance_load]}]] fF, so the pin's edge is a gate's edge at this corner. The slew window's charge, between the pin's own 20 and 80 % points over that part of the swing, moves most with the net the pin sits on. The whole edge's charge over the whole swing also counts the Miller charge that arrives while the pin's tail settles. Neither is written. The chains below ran with the written values." "Cell | Pin | Rise (fF) | Fall (fF) | Slew window, rise (fF) | Slew window, fall (fF) | Whole edge, rise (fF) | Whole edge, fall (fF)"]
    dict for {cell_name cell} [dict get $data cells] {
        dict for {pin values} [dict get $cell pins] {
            lappend lines "| $cell_name | $pin | [join [lmap key {rise fall slew_rise slew_fall swing_rise swing_fall} {format %.3f [expr {1e3 * [dict get $values $key]}]}] { | }] |"
        }
    }
    lappend lines ""
    return $lines
}

# Tabulate the chains
# Each load's path errors with every Liberty, then each Liberty's stages.
proc ::broscil::waveform_report_chains {corner chains} {
    set lines [section "Chains" "Eight stages alternating sg13g2_inv_1 and sg13g2_nand2_2 (B high), the same lumped load on every stage, the input driven in ngspice by the driver waveform at 60 ps; OpenSTA reads each Liberty with `set_load` on each net and `set_input_transition` at the input. The straight-ramp Liberty is the one committed before this change (tests/cases/broscil_ramp_${corner}.lib); its first stage meets a gate-shaped input it was not made for. A path must lie within 10 %; a stage is held to 5 % or 2 ps in the timing proof, and reported here."]
    lappend lines "| Load | Input | ngspice path (ns) | [join [lmap label [dict keys $chains] {string cat "$label: path error | worst stage"}] { | }] |"
    lappend lines "|---|---|---|[string repeat ---|---| [dict size $chains]]"
    set first [lindex [dict values $chains] 0]
    foreach judged_first $first position [lsearch -all $first *] {
        foreach entry [dict get $judged_first edges] index {0 1} {
            set row "| [format %g [expr {1e3 * [dict get $judged_first load]}]] fF | [dict get $entry edge] | [format %.4f [dict get $entry path spice]] |"
            dict for {label list} $chains {
                set other [lindex [dict get [lindex $list $position] edges] $index]
                set worst [dict get $other worst]
                append row " [format %+.2f [expr {100.0 * [dict get $other path error]}]] % | [dict get $worst instance] [format %+.2f [expr {100.0 * [dict get $worst relative]}]] % ([format %+.2f [expr {1e3 * [dict get $worst error]}]] ps, [expr {[dict get $worst within] ? "within" : "past"}] its bound) |"
            }
            lappend lines $row
        }
    }
    lappend lines ""
    foreach {label list} $chains {
        lappend lines "Stages with the $label Liberty, OpenSTA's delay against ngspice's:" ""
        lappend lines "| Load | Input | [join [lmap stage [dict get [lindex [dict get [lindex $list 0] edges] 0] stages] {dict get $stage instance}] { | }] |"
        lappend lines "|---|---|[string repeat ---| [llength [dict get [lindex [dict get [lindex $list 0] edges] 0] stages]]]"
        foreach judged $list {
            foreach entry [dict get $judged edges] {
                lappend lines "| [format %g [expr {1e3 * [dict get $judged load]}]] fF | [dict get $entry edge] | [join [lmap stage [dict get $entry stages] {format %+.1f%% [expr {100.0 * [dict get $stage relative]}]}] { | }] |"
            }
        }
        lappend lines ""
    }
    return $lines
}

# Tabulate the kit medians
# Figure names signoff's whole-table median of the corner; split holds the same Liberty's
# medians split by grid origin.
proc ::broscil::waveform_report_medians {corner figure before signoff split} {
    set lines [section "Kit median" "Delays and slews against the kit's own tables of $corner, by signoff's reference check; a signed median below zero means Broscil's values lie below the kit's." "Figure | Straight ramp | Driver waveform"]
    lappend lines "| median error, whole table (signoff's $figure) | [format %.2f [dict get $before whole]] % | [format %.2f [dict get $signoff figures $figure]] % |"
    lappend lines "| signed median, whole table | [format %+.2f [dict get $before signed]] % | [format %+.2f [dict get $split signed]] % |"
    lappend lines "| median error on the kit's grid points | [format %.2f [dict get $before on]] % | [format %.2f [dict get $split on]] % |"
    lappend lines "| signed median on the kit's grid points | [format %+.2f [dict get $before on_signed]] % | [format %+.2f [dict get $split on_signed]] % |"
    lappend lines ""
    lappend lines "The straight ramp's column is from [dict get $before run]."
    return $lines
}

# namespace ::broscil::waveform
