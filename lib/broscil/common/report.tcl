# Run stamps, signoff runs and medians

package require json

namespace eval ::broscil {
    namespace export run_signoff

    # The commit and the tracked changes this process started from, or the error that
    # stopped git from telling them
    variable start_state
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

# Read the commit and whether tracked files outside reports/ differ from it
proc ::broscil::source_state {} {
    set commit [exec git -C $::broscil::root rev-parse --short HEAD]
    set changed [exec git -C $::broscil::root status --porcelain --untracked-files=no -- . :(exclude)reports]
    return [list $commit [expr {[string length $changed] > 0}]]
}

# Describe the run that writes a report
# The commit and changes the process started from, since a report written late in a long
# run must not name a commit made during it; the date and the cores.
proc ::broscil::run_stamp {} {
    variable start_state
    lassign $start_state status state
    if {$status} {
        fail "run_stamp: git could not tell the commit this run started from: $state" REPORT
    }
    lassign $state commit dirty
    set text "at commit $commit[expr {$dirty ? " with uncommitted changes" : ""}]"
    set now [lindex [source_state] 0]
    if {$now ne $commit} {
        append text " (HEAD moved to $now during the run)"
    }
    return "$text on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] on [jobs::cores] cores"
}

# Record the state the process starts from
set ::broscil::start_state [list [catch {::broscil::source_state} state] $state]

# Open a report section
# Returns its heading, its text and, with a header of columns between " | ", the table's
# header and rule; an empty text is left out.
proc ::broscil::section {title text {header ""}} {
    set lines [list "## $title" ""]
    if {$text ne ""} {
        lappend lines $text ""
    }
    if {$header ne ""} {
        set columns [llength [split [string map [list " | " \x00] $header] \x00]]
        lappend lines "| $header |" "|[string repeat ---| $columns]"
    }
    return $lines
}

# Write a report's lines, given as one list or a list a section
# Returns the path, after a progress line in the caller's name.
proc ::broscil::write_lines {caller path args} {
    write_text $path [join [concat {*}$args] \n]\n
    say "$caller: $path"
    return $path
}

# Write a report section of one table
# Returns the section's heading, text, header and rule, a line a row, and a blank line.
proc ::broscil::table {title text header rows} {
    return [concat [section $title $text $header] $rows [list ""]]
}

# namespace ::broscil
