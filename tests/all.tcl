# Test runner
#
# tclsh tests/all.tcl ?PATTERN?   runs every .test file under tests/ (or those whose name,
#                                 path or folder matches), each in its own tclsh

package require fileutil

set folder [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]

# Pick those whose name, path or any folder matches
# A path is relative to tests/ and has no .test, so structures/structures picks one file.
set files {}
foreach file [lsort [fileutil::findByPattern $folder -glob *.test]] {
    set path [file rootname [string range $file [string length $folder]+1 end]]
    set words [concat [list $path] [file split $path]]
    if {[lsearch -glob $words $pattern] < 0} {
        continue
    }
    lappend files $file
}
if {![llength $files]} {
    puts "no test file matches $pattern"
    exit 1
}
set passed 0
set failed 0
set skipped 0
set broken {}

# Run each file and add up its counts
# A file that stops before its closing count counts as one failure.
foreach file $files {
    set name [string range $file [string length $folder]+1 end]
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
