# Library report

namespace eval ::broscil {
    namespace export write_report
}

# Split the kit median by grid origin
# Entries on the starting grid compare table points directly; entries that refinement added
# meet the kit's coarser table between its points, where its own interpolation error counts.
proc ::broscil::reference_split {csv corner} {
    variable grids
    package require csv
    set channel [open $csv r]
    set header [::csv::split [gets $channel]]
    set on {}
    set on_signed {}
    set added {}
    set all_signed {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        set row [::csv::split $line]
        foreach name $header value $row {
            set field($name) $value
        }
        # Read the arc as RELATED-OUTPUT, with @WHEN after a conditional arc's
        if {![regexp {^([^-@]+)-([^-@]+)(@.*)?$} $field(arc) -> related output]} {
            close $channel
            fail "reference_split: $csv has an arc '$field(arc)' that is not RELATED-OUTPUT" REPORT
        }
        set id [list $corner $field(cell) $output $related]
        if {![info exists grids($id)]} {
            close $channel
            fail "reference_split: $csv names [join $id /], which has no grid" REPORT
        }
        lassign $field(index) i j
        set grid $grids($id)
        if {[dict exists $grid start_index_1]} {
            set start [list [dict get $grid start_index_1] [dict get $grid start_index_2]]
        } else {
            set template [template [dict get [cell $field(cell)] template]]
            set start [list [dict get $template index_1] [dict get $template index_2]]
        }
        if {![is_number $field(own_ps)] || ![is_number $field(kit_ps)] || $field(kit_ps) == 0} {
            close $channel
            fail "reference_split: $csv has '$field(own_ps)' against '$field(kit_ps)' ps for $field(cell) $field(arc)" REPORT
        }
        set signed [expr {(double($field(own_ps)) / $field(kit_ps) - 1.0) * 100.0}]
        lappend all_signed $signed
        if {[lindex [dict get $grid index_1] $i] in [lindex $start 0]
                && [lindex [dict get $grid index_2] $j] in [lindex $start 1]} {
            lappend on [expr {abs($signed)}]
            lappend on_signed $signed
        } else {
            lappend added [expr {abs($signed)}]
        }
    }
    close $channel
    return [dict create on [median $on] on_count [llength $on] added [median $added] added_count [llength $added] \
        on_signed [median $on_signed] signed [median $all_signed] whole [median [concat $on $added]]]
}

# Read the kit's max_capacitance of a cell's output
# Read from the kit's Liberty of the corner for the report's comparison only.
proc ::broscil::kit_max_capacitance {corner cell} {
    set path [file join [file dirname [file dirname [kit_file spice]]] lib sg13g2_stdcell_$corner.lib]
    set text [read_text $path]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        set start [string first "cell (\"$cell\")" $text]
    }
    if {$start < 0} {
        fail "kit_max_capacitance: $path has no cell $cell" REPORT
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    set group [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    if {![regexp {max_capacitance\s*:\s*([0-9.eE+-]+)\s*;} $group -> value] || ![is_number $value]} {
        fail "kit_max_capacitance: $cell in $path has no max_capacitance" REPORT
    }
    return $value
}

# Write the library report
proc ::broscil::write_report {args} {
    lassign [parse_args write_report $args {-corner -signoff -command -reference -ranges -notes} {}] options positional
    if {[llength $positional] != 1} {
        fail "write_report: give one file"
    }
    foreach key {-corner -signoff -command -reference -ranges} {
        if {![dict exists $options $key]} {
            fail "write_report: needs $key"
        }
    }
    set corner [dict get $options -corner]
    set data [library_data $corner]
    set signoff [dict get $options -signoff]
    set ranges [dict get $options -ranges]
    set statistics [dict get $data statistics]
    set split [reference_split [dict get $options -reference] $corner]
    set figure kit_median_error_${corner}_extracted_pct
    if {![dict exists $signoff figures $figure]} {
        fail "write_report: signoff's report has no figure $figure" REPORT
    }
    set median [dict get $signoff figures $figure]
    set stamp [run_stamp]
    set condition [dict get $data corner]

    set lines {}
    lappend lines "# Library at $corner" ""
    lappend lines "This report was written by the main job, `[dict get $options -command]`, run $stamp. Every figure below comes from that run: process [dict get $condition process], [dict get $condition voltage] V, [dict get $condition temperature] C, on the netlists that `signoff extract` writes." ""

    # Write the ranges
    lappend lines {*}[section "Index ranges from the shuttle" "Each cell's loads run from the smallest input capacitance of any ring cell to the largest wire plus the largest input the cell drives in a ring; its slews from 5 ps to 1.2 times the largest far-end slew of any driver that feeds it, from chains of the structures' full RC (liberty/ranges/$corner.tcl). max_capacitance is the last load index. The kit's max_capacitance is read from its Liberty of this corner for this comparison only." "Cell | Loads (pF) | Slews (ns) | max_capacitance (pF) | Kit's max_capacitance (pF) | Load indexes past the kit's"]
    dict for {cell_name cell} [dict get $data cells] {
        set arc [lindex [dict get $cell arcs] 0]
        set loads [dict get $arc index_2]
        set kit [kit_max_capacitance $corner $cell_name]
        set past [lmap load $loads {expr {$load > $kit ? $load : [continue]}}]
        set range [expr {[dict exists $ranges cells $cell_name] ? [dict get $ranges cells $cell_name] : {}}]
        set load_text [expr {[llength $range] ? [join [dict get $range loads] " to "] : "-"}]
        set slew_text [expr {[llength $range] ? [join [dict get $range slews] " to "] : "-"}]
        lappend lines "| $cell_name | $load_text | $slew_text | [lindex $loads end] | $kit | [expr {[llength $past] ? [join $past {, }] : "none"}] |"
    }
    lappend lines ""

    # Write the grids
    lappend lines {*}[section "What was run" "Every table started on a grid of two points a decade over its range and gained geometric midpoints where a simulated midpoint missed the interpolated value by more than the larger of 2 % and 1 ps, in the default table or any side state's; an axis holds at most 6 points a decade of its range and never fewer than 14." "Cell | Arc | Sense | Side states | Grid (slews by loads) | Capped"]
    dict for {cell_name cell} [dict get $data cells] {
        foreach arc [dict get $cell arcs] {
            set size "[llength [dict get $arc index_1]] by [llength [dict get $arc index_2]]"
            set capped [expr {[llength [dict get $arc capped]] ? [join [dict get $arc capped] {, }] : "no"}]
            set states [lmap side [dict get $arc sides] {
                set words [lmap {pin value} [dict get $side side] {string cat $pin=$value}]
                expr {[llength $words] ? [join $words { }] : "none"}
            }]
            lappend lines "| $cell_name | [dict get $arc related] to [dict get $arc output] | [dict get $arc timing_sense] | [join $states {; }] | $size | $capped |"
        }
    }
    lappend lines ""

    # Write the step halving
    set halving [dict get $data halving]
    set failed [lmap entry $halving {expr {[dict get $entry pass] ? [continue] : $entry}}]
    lappend lines {*}[section "Step halving" "The step is a fiftieth of the faster output edge. At each table's four corners, and at the grid point where the simulated output edges give the fewest steps an edge, every side state was run again at half the step; delay and transition on both edges must move less than the larger of 0.2 % and 0.1 ps. [llength $halving] points were halved, and [expr {[llength $failed] ? "[llength $failed] moved past the bound" : "none moved past the bound"}]." "Cell | Arc | Largest move (ps) | Share of the bound | At (ns, pF)"]
    set worst [dict create]
    foreach entry $halving {
        set key [list [dict get $entry cell] [dict get $entry related]]
        if {![dict exists $worst $key] || [dict get $entry share] > [dict get $worst $key share]} {
            dict set worst $key $entry
        }
    }
    dict for {key entry} $worst {
        lappend lines "| [lindex $key 0] | [lindex $key 1] | [format %.3f [dict get $entry move_ps]] in [dict get $entry figure] | [format %.2f [dict get $entry share]] | [dict get $entry slew], [dict get $entry load] |"
    }
    lappend lines ""

    # Write the runs
    lappend lines "A job is reused when an earlier run left its results for the very same deck; the counts below are this run's." ""
    lappend lines "| ngspice runs of char_library | Count |"
    lappend lines "|---|---|"
    lappend lines "| started | [dict get $statistics started] |"
    lappend lines "| reused: finished before, or a point that two uses share | [dict get $statistics reused] |"
    lappend lines "| process time, summed | [format %.0f [dict get $statistics seconds]] s |"
    lappend lines "| wall time of char_library | [format %.0f [dict get $data seconds]] s |"
    lappend lines ""

    # Write the sign-off figures
    lappend lines {*}[section "Sign-off" "`signoff run signoff/broscil.toml` judged the libraries of all three corners and ended with:"]
    lappend lines "    [dict get $signoff verdict]" ""
    lappend lines "| Figure | Value | Bound |"
    lappend lines "|---|---|---|"
    lappend lines "| $figure | [format %.2f $median] % | at most 10 %; the project's goal is 5 % |"
    lappend lines "| median on the starting grid ([dict get $split on_count] entries) | [format %.2f [dict get $split on]] % | none |"
    lappend lines "| median at points refinement added ([dict get $split added_count] entries) | [format %.2f [dict get $split added]] % | none |"
    lappend lines "| signed median | [format %+.2f [dict get $split signed]] % | none |"
    lappend lines ""
    lappend lines "signoff compares the kit's tables at every point of ours. Where our point is not one of the kit's, the kit's value is read from its coarser grid, between its points or past its range (the shuttle's ranges reach below the kit's first slew and past its last slew and load), so that part of the median includes the kit's own interpolation error."
    if {$median > 5.0} {
        lappend lines "" "The goal of 5 % is not met in this run."
    }

    # Write the notes
    if {[dict exists $options -notes] && [llength [dict get $options -notes]]} {
        lappend lines "" "## Notes"
        foreach {title text} [dict get $options -notes] {
            lappend lines "" "### $title" "" $text
        }
    }
    return [write_lines write_report [lindex $positional 0] $lines]
}

# namespace ::broscil
