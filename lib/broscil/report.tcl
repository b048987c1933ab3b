# Library report

package require json

namespace eval ::broscil {
    namespace export write_report run_signoff
}

# Run signoff on a configuration
# Returns the verdict line and the report's figures; signoff must start in the project's root.
proc ::broscil::run_signoff {config} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec signoff run $config 2>@1} output]
    cd $here
    set lines [split [string trim $output] \n]
    set verdict [lindex $lines end]
    foreach line $lines {
        say "signoff: $line"
    }
    if {![regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)} $verdict]} {
        fail "run_signoff: no verdict line in signoff's output" SIGNOFF
    }
    set name [file rootname [file tail $config]]
    set report [file join $root build signoff $name report.json]
    set figures [dict get [json::json2dict [read_text $report]] figures]
    return [dict create verdict $verdict figures $figures status $status lines $lines]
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
    set added {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        set row [::csv::split $line]
        foreach name $header value $row {
            set field($name) $value
        }
        lassign [split $field(arc) -] related output
        set id [list $corner $field(cell) $output $related]
        if {![info exists grids($id)]} {
            close $channel
            fail "reference_split: $csv names [join $id /], which has no grid" REPORT
        }
        lassign $field(index) i j
        set grid $grids($id)
        set template [template [dict get [cell $field(cell)] template]]
        set error [expr {abs($field(own_ps) / $field(kit_ps) - 1.0) * 100.0}]
        if {[lindex [dict get $grid index_1] $i] in [dict get $template index_1]
                && [lindex [dict get $grid index_2] $j] in [dict get $template index_2]} {
            lappend on $error
        } else {
            lappend added $error
        }
    }
    close $channel
    return [dict create on [median $on] on_count [llength $on] added [median $added] added_count [llength $added]]
}

# Return the median of a list
proc ::broscil::median {values} {
    set count [llength $values]
    if {$count == 0} {
        fail "median of an empty list" REPORT
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Write the library report
proc ::broscil::write_report {args} {
    lassign [parse_args write_report $args {-corner -signoff -command -reference} {}] options positional
    if {[llength $positional] != 1} {
        fail "write_report: give one file"
    }
    foreach key {-corner -signoff -command -reference} {
        if {![dict exists $options $key]} {
            fail "write_report: needs $key"
        }
    }
    set corner [dict get $options -corner]
    set data [library_data $corner]
    set signoff [dict get $options -signoff]
    set statistics [dict get $data statistics]
    set split [reference_split [dict get $options -reference] $corner]
    set figure kit_median_error_${corner}_extracted_pct
    if {![dict exists $signoff figures $figure]} {
        fail "write_report: signoff's report has no figure $figure" REPORT
    }
    set median [dict get $signoff figures $figure]
    set commit [exec git -C $::broscil::root rev-parse --short HEAD]
    set dirty [expr {[string length [exec git -C $::broscil::root status --porcelain --untracked-files=no]] ? " with uncommitted changes" : ""}]

    set lines {}
    lappend lines "# Library at $corner" ""
    lappend lines "This report was written by the main job, `[dict get $options -command]`, run at commit $commit$dirty on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] on [jobs::cores] cores. Every figure below comes from that run." ""
    lappend lines "## What was run" ""
    lappend lines "| Cell | Arc | Sense | Grid (slews by loads) | Capped |"
    lappend lines "|---|---|---|---|---|"
    dict for {cell_name cell} [dict get $data cells] {
        foreach arc [dict get $cell arcs] {
            set size "[llength [dict get $arc index_1]] by [llength [dict get $arc index_2]]"
            set capped [expr {[llength [dict get $arc capped]] ? [join [dict get $arc capped] {, }] : "no"}]
            lappend lines "| $cell_name | [dict get $arc related] to [dict get $arc output] | [dict get $arc timing_sense] | $size | $capped |"
        }
    }
    lappend lines ""
    lappend lines "| ngspice runs | Count |"
    lappend lines "|---|---|"
    lappend lines "| started | [dict get $statistics started] |"
    lappend lines "| reused: finished before, or a point that two uses share | [dict get $statistics reused] |"
    lappend lines "| process time, summed | [format %.0f [dict get $statistics seconds]] s |"
    lappend lines "| wall time of char_library | [format %.0f [dict get $data seconds]] s |"
    lappend lines ""
    lappend lines "## Sign-off" ""
    lappend lines "`signoff run signoff/broscil.toml` ended with:" ""
    lappend lines "    [dict get $signoff verdict]" ""
    lappend lines "| Figure | Value | Bound |"
    lappend lines "|---|---|---|"
    lappend lines "| $figure | [format %.2f $median] % | at most 10 %; the project's goal is 5 % |"
    lappend lines "| median on the starting grid ([dict get $split on_count] entries) | [format %.2f [dict get $split on]] % | none |"
    lappend lines "| median at points refinement added ([dict get $split added_count] entries) | [format %.2f [dict get $split added]] % | none |"
    lappend lines ""
    lappend lines "The kit's tables are compared at every point of ours. Where refinement added a point, the kit's value there is interpolated on its coarser grid, so that part of the median includes the kit's own interpolation error."
    if {$median > 5.0} {
        lappend lines "" "The goal of 5 % is not met in this run."
    }
    write_text [lindex $positional 0] [join $lines \n]\n
    say "write_report: [lindex $positional 0]"
    return [lindex $positional 0]
}

# namespace ::broscil
