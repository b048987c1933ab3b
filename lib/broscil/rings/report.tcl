# Rings report

namespace eval ::broscil {
    namespace export write_rings_report
}

namespace eval ::broscil::rings {}

# Pick the entry of largest size of a figure
# Ties keep the first; a figure that is not a number fails.
proc ::broscil::rings::worst {entries key} {
    set worst {}
    foreach entry $entries {
        set value [dict get $entry $key]
        if {![::broscil::is_number $value]} {
            ::broscil::fail "rings: $key '$value' is not a number" RINGS
        }
        if {$worst eq "" || abs($value) > abs([dict get $worst $key])} {
            set worst $entry
        }
    }
    return $worst
}

# Pick a ring's slowest stage
# Returns its index and its rise plus fall delay in ns.
proc ::broscil::rings::slowest_stage {ring} {
    set entries {}
    set index 0
    foreach stage [dict get $ring stages] {
        lappend entries [dict create index $index delay [expr {[dict get $stage delay rise] + [dict get $stage delay fall]}]]
        incr index
    }
    set slowest [worst $entries delay]
    return [list [dict get $slowest index] [dict get $slowest delay]]
}

# Draw a text histogram
# Values and bin edges in one unit; a value on an edge goes to the bin above it. Returns
# Markdown table lines.
proc ::broscil::rings::histogram {values edges unit} {
    set lines [list "| $unit | Count | |" "|---|---|---|"]
    set bounds [concat [list -inf] $edges [list inf]]
    foreach low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {
        set count 0
        foreach value $values {
            if {($low eq "-inf" || $value >= $low) && ($high eq "inf" || $value < $high)} {
                incr count
            }
        }
        set label [expr {$low eq "-inf" ? "below $high" : ($high eq "inf" ? "$low and above" : "$low to $high")}]
        lappend lines "| $label | $count | [string repeat # $count] |"
    }
    return $lines
}

# Pair each pi and lumped ring with its full-RC ring
# Returns one entry a model ring: structure, cell, corner, load, and the relative errors
# of f and IA against the full RC.
proc ::broscil::rings::model_errors {rings} {
    set full [dict create]
    foreach ring $rings {
        if {[dict get $ring load] eq "full"} {
            dict set full [list [dict get $ring structure] [dict get $ring cell] [dict get $ring corner]] $ring
        }
    }
    set errors {}
    foreach ring $rings {
        if {[dict get $ring load] ni {pi lumped}} {
            continue
        }
        set key [list [dict get $ring structure] [dict get $ring cell] [dict get $ring corner]]
        if {![dict exists $full $key]} {
            ::broscil::fail "rings: $key has a [dict get $ring load] ring but no full-RC ring" RINGS
        }
        set reference [dict get $full $key]
        lappend errors [dict create structure [dict get $ring structure] cell [dict get $ring cell] \
            corner [dict get $ring corner] load [dict get $ring load] \
            f [expr {[dict get $ring frequency] / [dict get $reference frequency] - 1.0}] \
            IA [expr {[dict get $ring active] / [dict get $reference active] - 1.0}]]
    }
    return $errors
}

# Format a range of values
proc ::broscil::rings::span {values format} {
    return "[format $format [tcl::mathfunc::min {*}$values]] to [format $format [tcl::mathfunc::max {*}$values]]"
}

# Write the ring report
# Checks hold the in-table misses, the quiescent comparison, the direct runs, the halving,
# the driver resistances and the run's counts; a part not run is said to be so.
proc ::broscil::write_rings_report {args} {
    lassign [parse_args write_rings_report $args {-rings -checks -command -minutes} {}] options positional
    if {[llength $positional] != 1} {
        fail "write_rings_report: give one file"
    }
    require_keys write_rings_report $options {-rings -checks -command -minutes}
    set rings [dict get $options -rings]
    set checks [dict get $options -checks]
    set reference [lmap ring $rings {expr {[dict get $ring load] in {full none} ? $ring : [continue]}}]
    set corners [lsort -unique [lmap ring $rings {dict get $ring corner}]]
    set cells [lsort -unique [lmap ring $rings {dict get $ring cell}]]
    set structures [lsort -unique [lmap ring $rings {dict get $ring structure}]]
    set errors [rings::model_errors $rings]

    # Write each section
    return [write_lines write_rings_report [lindex $positional 0] \
        [rings_report_head [dict get $options -command] [dict get $options -minutes] $checks] \
        [rings_report_summary $reference $errors $checks $corners $cells] \
        [rings_report_direct $checks] \
        [rings_report_halving $checks] \
        [rings_report_in_table $checks] \
        [rings_report_histograms $errors] \
        [rings_report_resistance $reference $checks $corners $cells $structures] \
        [rings_report_rings $reference $corners $cells $structures] \
        [list "The ring table, with every load model, stage and the $rings::predicted_stages-stage prediction, is build/rings/rings.csv and build/rings/stages.csv of the run; it is not committed."]]
}

# Write the title and what was run
# Returns the report's first lines; each step below returns the lines of its section.
proc ::broscil::rings_report_head {command minutes checks} {
    set lines {}
    lappend lines "# Rings of the shuttle" ""
    lappend lines "This report was written by `$command`, run [run_stamp]. The ring step took [format %.1f $minutes] minutes: [dict get $checks runs started] ngspice runs, and [dict get $checks runs reused] finished runs of earlier jobs reused, [format %.0f [dict get $checks runs seconds]] s of process time summed. Every figure below comes from that run." ""
    lappend lines "| Part | What was run |"
    lappend lines "|---|---|"
    lappend lines "| ring | $rings::stages stages: sg13g2_nand2_2 (A in the ring, B the enable) and [expr {$rings::stages - 1}] stages of the cell under test, each driving one copy of the structure's load, whose far end is the next stage's input; side inputs tied as in the cell table: [join [lmap {cell entry} $rings::ring_pins {expr {[llength [lindex $entry 1]] ? "$cell [lindex $entry 0] with [join [lmap {pin value} [lindex $entry 1] {string cat $pin=$value}] { }]" : "$cell [lindex $entry 0]"}}] {; }] |"
    lappend lines "| supplies | one source a stage, which also holds its tied inputs; IA is the charge of all stages over the measured periods, IQ the operating point with the enable low. A stage's own IQ holds the gate current of the next stage's input, so only the ring's total is compared with the Liberty's leakage |"
    set crossings [expr {$rings::settling_periods + $rings::measured_periods + 1}]
    lappend lines "| window | the enable rises at 10 ps; $crossings rising mid-swing crossings of the far end that feeds the NAND: the first ends the start, then $rings::settling_periods settling and $rings::measured_periods measured periods; the window holds them at $rings::guard times the estimated period, [format %g [expr {$rings::guard * $crossings + 0.5}]] estimated periods, but the transient stops at the end of the estimated period in which the count is met |"
    lappend lines "| estimate | each stage's delay from Broscil's Liberty of the corner at its input slew and Ceff, plus the wire's Elmore delay, over both edges of every stage; the slews go round the ring three times at the total C, Ceff is taken once for each kind of stage (the Thevenin driver on the pi with the next input), and the slews go round three times more; each load model is estimated as the ring holds it |"
    lappend lines "| step | 1/$rings::steps_a_period of the estimated period, or 1/$rings::steps_a_transition of the fastest estimated stage transition if less; checked against the plan's bound of 1/$rings::largest_step of the estimated and of the measured period; Gear integration, trtol 1, reltol 1e-5 |"
    lappend lines "| stage figures | each stage's delay from its input pin to its far end and to its own output pin, and the slews at its input, output pin and far end (20 to 80 %), by its output's edge, from one measured period |"
    lappend lines "| load models | full: Broscil's SPEF of record; pi: its O'Brien and Savarino pi, near capacitor at the driver; lumped: its total C at the driver; none: structure 0 |"
    lappend lines "| prediction | $rings::predicted_stages stages: the $rings::stages measured stages plus [expr {$rings::predicted_stages - $rings::stages}] times the middle stage, for the period and the charge; IQ adds pairs of the middle stages |"
    lappend lines "| wires | the kit's typical stack at every corner; its ITF has no temperature coefficient, so wire resistance does not follow temperature |"
    lappend lines ""
    return $lines
}

# Summarise each cell and corner
# The reference rings are those on the full RC and on structure 0.
proc ::broscil::rings_report_summary {reference errors checks corners cells} {
    set lines [section "Summary per cell and corner" "On the full RC and on structure 0. The ratio is the measured period over its estimate; the period guard stops the step past $rings::guard times either way. Steps a period is the measured period over the step. The spread is the difference of the two measured periods over their mean. The pi and lumped errors are those of f against the full RC, the worst over the structures; IQ is compared with the Liberty's leakage of each stage's state over VDD." \
        "Cell | Corner | Rings | f (MHz) | IA (uA) | IQ (nA) | IQ against the Liberty | Period over estimate | Steps a period | Worst spread | Worst pi error in f | Worst lumped error in f"]
    foreach corner $corners {
        foreach cell $cells {
            set group [lmap ring $reference {expr {[dict get $ring cell] eq $cell && [dict get $ring corner] eq $corner ? $ring : [continue]}}]
            if {[llength $group] == 0} {
                continue
            }
            set model_group [lmap entry $errors {expr {[dict get $entry cell] eq $cell && [dict get $entry corner] eq $corner ? $entry : [continue]}}]
            set worst_text [dict create]
            foreach model {pi lumped} {
                set entries [lmap entry $model_group {expr {[dict get $entry load] eq $model ? $entry : [continue]}}]
                dict set worst_text $model [expr {[llength $entries] ? "[format %+.2f [expr {100.0 * [dict get [rings::worst $entries f] f]}]] % on [dict get [rings::worst $entries f] structure]" : "-"}]
            }
            set leakage [lmap entry [dict get $checks leakage] {expr {[dict get $entry cell] eq $cell && [dict get $entry corner] eq $corner ? [dict get $entry error] : [continue]}}]
            lappend lines "| $cell | $corner | [llength $group] | [rings::span [lmap ring $group {dict get $ring frequency}] %.2f] | [rings::span [lmap ring $group {dict get $ring active}] %.1f] | [format %.4g [expr {1e3 * [dict get [lindex $group 0] quiescent]}]] | [expr {[llength $leakage] ? "[format %+.3f [expr {100.0 * [dict get [rings::worst [lmap value $leakage {dict create error $value}] error] error]}]] %" : "-"}] | [rings::span [lmap ring $group {dict get $ring ratio}] %.3f] | [rings::span [lmap ring $group {expr {[dict get $ring period] / ([dict get $ring step] * [dict get $ring divisor])}}] %.0f] | [format %.1e [dict get [rings::worst $group spread] spread]] | [dict get $worst_text pi] | [dict get $worst_text lumped] |"
        }
    }
    lappend lines ""
    return $lines
}

# Write the direct runs
proc ::broscil::rings_report_direct {checks} {
    set direct [dict get $checks direct]
    if {[llength $direct] == 0} {
        return [section "$rings::predicted_stages stages: prediction against a direct run" "No direct run was made in this run."]
    }
    return [table "$rings::predicted_stages stages: prediction against a direct run" "The prediction from the $rings::stages-stage ring against a direct $rings::predicted_stages-stage ring on the full RC; the bound is 1 % in f and IA (design review DR-11). The slowest stage of the short ring shows why the stages next to the enable are kept apart from the interior one." \
        "Cell | Corner | Structure | f predicted (MHz) | f direct (MHz) | Error | IA predicted (uA) | IA direct (uA) | Error | IQ error | Slowest short-ring stage (ps, rise plus fall) | Interior stage (ps)" \
        [lmap entry $direct {
            set short [dict get $entry short]
            set predicted [predict_ring $short $rings::predicted_stages]
            set long [dict get $entry long]
            lassign [rings::slowest_stage $short] slowest delay
            set middle [lindex [dict get $short stages] [expr {[dict get $short count] / 2}]]
            string cat "| [dict get $short cell] | [dict get $short corner] | [dict get $short structure] | [format %.4f [dict get $predicted frequency]] | [format %.4f [dict get $long frequency]] | [format %+.3f [expr {100.0 * [dict get $entry f]}]] % | [format %.3f [dict get $predicted active]] | [format %.3f [dict get $long active]] | [format %+.3f [expr {100.0 * [dict get $entry IA]}]] % | [format %+.3f [expr {100.0 * [dict get $entry IQ]}]] % | stage $slowest, [format %.2f [expr {1e3 * $delay}]] | [format %.2f [expr {1e3 * ([dict get $middle delay rise] + [dict get $middle delay fall])}]] |"
        }]]
}

# Write the halving
proc ::broscil::rings_report_halving {checks} {
    set halving [dict get $checks halving]
    if {[llength $halving] == 0} {
        return [section "Step and sections" "No halving was run in this run."]
    }
    return [table "Step and sections" "Once per family, on its most resistive structure at typ_1p20V_25C and on the full RC: each cell's ring again at half the step, and sg13g2_inv_1's again on a net merged from KLayout's fine network with twice the sections; and sg13g2_buf_4 on structure s01's pi and lumped loads at half the step. f and IA must move less than 0.05 % (design review DR-5)." \
        "Family | Structure | Cell | Load | Change | Sections | f move | IA move" \
        [lmap entry $halving {string cat "| [dict get $entry family] | [dict get $entry structure] | [dict get $entry cell] | [dict get $entry load] | [dict get $entry change] | [dict get $entry sections] | [format %+.4f [expr {100.0 * [dict get $entry f]}]] % | [format %+.4f [expr {100.0 * [dict get $entry IA]}]] % |"}]]
}

# Write the in-table check
proc ::broscil::rings_report_in_table {checks} {
    set misses [dict get $checks tables]
    set points [dict get $checks table_points]
    set lines [section "Slews and loads inside the tables" "Every stage of every full-RC and structure-0 ring, the enable NAND's included: its measured input slew, and its total C and Ceff of each output edge, against the indices of its arc's delay and transition tables (design review DR-2, RV-4). The total C is the wire's and the next input's; the Ceff is the estimate's, the Thevenin driver on the pi at the estimate's slews, not a measured figure. $points stage edges were checked; [expr {[llength $misses] ? "[llength $misses] values lie outside" : "none lies outside"}]."]
    foreach miss [lrange $misses 0 19] {
        lappend lines "- [dict get $miss cell] on [dict get $miss structure] at [dict get $miss corner], stage [dict get $miss stage] ([dict get $miss stage_cell]) [dict get $miss edge]: [dict get $miss what] [format %.6g [dict get $miss value]] outside [dict get $miss first] to [dict get $miss last] of [dict get $miss table]"
    }
    if {[llength $misses]} {
        lappend lines ""
    }
    return $lines
}

# Draw the histograms
proc ::broscil::rings_report_histograms {errors} {
    set lines [section "Resistive shielding" "The error of the pi and lumped loads against the full RC over every structure with a wire, cell and corner, in percent."]
    foreach model {pi lumped} {
        foreach figure {f IA} {
            set values [lmap entry $errors {expr {[dict get $entry load] eq $model ? 100.0 * [dict get $entry $figure] : [continue]}}]
            if {[llength $values] == 0} {
                continue
            }
            lappend lines "### $model load, $figure ([llength $values] rings, [rings::span $values %+.2f] %)" ""
            lappend lines {*}[rings::histogram $values {-10 -5 -2 -1 -0.5 -0.1 0.1 0.5 1 2 5 10} "error (%)"] ""
        }
    }
    return $lines
}

# Tabulate the resistance ratio
proc ::broscil::rings_report_resistance {reference checks corners cells structures} {
    set drivers [dict get $checks drivers]
    set lines [section "Wire over driver resistance" "R is the wire's resistance from driver pin to load pin; Rd is each cell's driver resistance from Broscil's Liberty of the corner (the delay's slope with load over the last load interval at the first slew, over ln 2, averaged over both edges, on the ring pin's arc). The ratio R/Rd decides whether the wire's resistance can be seen at all."]
    foreach corner $corners {
        set corner_cells [lmap cell $cells {expr {[dict exists $drivers [list $cell $corner]] ? $cell : [continue]}}]
        lappend lines "### R/Rd at $corner" ""
        lappend lines "| Structure | Family | R (ohm) | C (fF) | [join [lmap cell $corner_cells {string map {sg13g2_ {}} $cell}] { | }] |"
        lappend lines "|---|---|---|---|[string repeat ---| [llength $corner_cells]]"
        lappend lines "| Rd (ohm) | | | | [join [lmap cell $corner_cells {format %.0f [dict get $drivers [list $cell $corner]]}] { | }] |"
        foreach structure $structures {
            set ring [lindex [lmap ring $reference {expr {[dict get $ring structure] eq $structure ? $ring : [continue]}}] 0]
            set wire [dict get $ring wire]
            set resistance [dict get $wire resistance]
            lappend lines "| $structure | [dict get $wire family] | [format %.2f $resistance] | [format %.2f [dict get $wire capacitance]] | [join [lmap cell $corner_cells {format %.4f [expr {$resistance / [dict get $drivers [list $cell $corner]]}]}] { | }] |"
        }
        lappend lines ""
    }
    return $lines
}

# Tabulate every ring
proc ::broscil::rings_report_rings {reference corners cells structures} {
    set lines {}
    foreach corner $corners {
        lappend lines {*}[section "Rings at $corner" "f (MHz) and IA (uA) of each $rings::stages-stage ring on the full RC (structure 0: no wire)."]
        set corner_cells [lmap cell $cells {expr {[llength [lmap ring $reference {expr {[dict get $ring cell] eq $cell && [dict get $ring corner] eq $corner ? 1 : [continue]}}]] ? $cell : [continue]}}]
        lappend lines "| Structure | [join [lmap cell $corner_cells {string map {sg13g2_ {}} $cell}] { | }] |"
        lappend lines "|---|[string repeat ---| [llength $corner_cells]]"
        foreach structure $structures {
            set cells_text {}
            foreach cell $corner_cells {
                set found [lmap ring $reference {expr {[dict get $ring cell] eq $cell && [dict get $ring corner] eq $corner && [dict get $ring structure] eq $structure ? $ring : [continue]}}]
                lappend cells_text [expr {[llength $found] ? "[format %.2f [dict get [lindex $found 0] frequency]] / [format %.1f [dict get [lindex $found 0] active]]" : "-"}]
            }
            lappend lines "| $structure | [join $cells_text { | }] |"
        }
        lappend lines ""
    }
    return $lines
}

# namespace ::broscil::rings
