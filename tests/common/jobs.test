# Job folders and the job pool

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

::broscil::load_kit ihp-sg13g2
set run [file join $test_root build tests jobs]
file delete -force $run

# Write a divider deck
proc divider {lower} {
    return "* Job pool test: a divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 $lower\n.dc v1 0 1 1\n.meas dc half find v(b) at=1\n.end\n"
}

# Count started and reused jobs
proc counts {} {
    set statistics [::broscil::jobs::statistics]
    return [list [dict get $statistics started] [dict get $statistics reused]]
}

test jobs-1.1 {a new job runs} -body {
    set before [counts]
    set job [::broscil::jobs::prepare $run [divider 1k] {half}]
    set results [::broscil::jobs::run [list $job] -workers 1 -label "jobs.test"]
    list [dict get $results [dict get $job key] half] [expr {[lindex [counts] 0] - [lindex $before 0]}]
} -result {5.000000e-01 1}

test jobs-1.2 {the same deck is reused, not run} -body {
    set before [counts]
    set job [::broscil::jobs::prepare $run [divider 1k] {half}]
    ::broscil::jobs::run [list $job] -workers 1 -label "jobs.test"
    list [expr {[lindex [counts] 0] - [lindex $before 0]}] [expr {[lindex [counts] 1] - [lindex $before 1]}]
} -result {0 1}

test jobs-1.3 {a changed deck is a new job} -body {
    set first [dict get [::broscil::jobs::prepare $run [divider 1k] {half}] key]
    set job [::broscil::jobs::prepare $run [divider 3k] {half}]
    set results [::broscil::jobs::run [list $job] -workers 1 -label "jobs.test"]
    list [expr {[dict get $job key] ne $first}] [dict get $results [dict get $job key] half]
} -result {1 7.500000e-01}

test jobs-1.4 {a failed job leaves no results and runs again} -body {
    set deck [string map {at=1 at=5} [divider 2k]]
    set job [::broscil::jobs::prepare $run $deck {half}]
    catch {::broscil::jobs::run [list $job] -workers 1 -label "jobs.test"}
    set before [counts]
    set status [catch {::broscil::jobs::run [list $job] -workers 1 -label "jobs.test"} message]
    list $status [file exists [file join [dict get $job folder] results.txt]] \
        [expr {[lindex [counts] 0] - [lindex $before 0]}] [string match "*half*" $message]
} -result {1 0 1 1}

test jobs-1.5 {a truncated results file fails on reuse} -body {
    set job [::broscil::jobs::prepare $run [divider 1k] {half}]
    ::broscil::write_text [file join [dict get $job folder] results.txt] "half"
    ::broscil::jobs::run [list $job] -workers 1 -label "jobs.test"
} -returnCodes error -match glob -result {job results * are garbled}

test jobs-1.6 {no workers fails} -body {
    set job [::broscil::jobs::prepare $run [divider 5k] {half}]
    ::broscil::jobs::run [list $job] -workers 0 -label "jobs.test"
} -returnCodes error -match glob -result {*-workers must be a whole number of at least 1, not '0'}

test jobs-1.7 {each job folder holds the kit's .spiceinit with one thread} -body {
    set job [::broscil::jobs::prepare $run [divider 1k] {half}]
    string match "*set num_threads=1*" [::broscil::read_text [file join [dict get $job folder] .spiceinit]]
} -result 1

cleanupTests
