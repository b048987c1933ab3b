# Test runner
#
# tclsh tests/all.tcl ?PATTERN?   runs every tests/*.test (or those matching), each in its own tclsh

set folder [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set files [lsort [glob -directory $folder $pattern.test]]
set passed 0
set failed 0
set skipped 0
set broken {}

# Run each file and add up its counts
# A file that stops before its closing count counts as one failure.
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
        if {$status && $fail == 0} {
            incr failed
            lappend broken $name
        }
    } else {
        incr failed
        lappend broken $name
    }
}
if {[llength $broken]} {
    puts "stopped before its count: [join $broken {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
