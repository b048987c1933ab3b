# Package files: every file sourced once

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set folder [file join $test_root build tests sources]
file delete -force $folder
file mkdir $folder
set package [file join $test_root lib broscil]

# Write a loader that records every source while the package loads
# It runs in its own tclsh, so that this test's own load is not counted, and puts the
# package it is given ahead of any other on TCLLIBPATH.
::broscil::write_text [file join $folder load.tcl] {set lib [file normalize [lindex $argv 0]]
set sourced {}
trace add execution source enter [list apply {{command operation} {lappend ::sourced [file normalize [lindex $command end]]}}]
set auto_path [linsert $auto_path 0 $lib]
package require broscil
if {[string first [file join $lib broscil] [package ifneeded broscil [package present broscil]]] < 0} {
    puts "loaded a package from outside $lib"
    exit 1
}
if {[catch {::broscil::check_sources [file join $lib broscil] $sourced} message]} {
    puts $message
    exit 1
}
puts $message
}

# Write a loader that lists every procedure and export
# With -reverse it sources the files in the reverse of the package's order.
::broscil::write_text [file join $folder procedures.tcl] {package require sha256
set lib [file normalize [lindex $argv 0]]
if {[lindex $argv 1] eq "-reverse"} {
    namespace eval ::broscil [list variable root [file dirname $lib] version 0.1]
    set files {}
    foreach {stage names} [lindex $argv 2] {
        foreach name $names {
            set files [linsert $files 0 [file join $lib broscil $stage $name.tcl]]
        }
    }
    foreach file $files {
        source $file
    }
} else {
    set auto_path [linsert $auto_path 0 $lib]
    package require broscil
}
proc walk {space} {
    foreach name [lsort [info procs ${space}::*]] {
        puts "$name [list [info args $name]] [sha2::sha256 -hex [info body $name]]"
    }
    foreach child [lsort [namespace children $space]] {
        walk $child
    }
}
walk ::broscil
puts "exports [lsort [namespace eval ::broscil {namespace export}]]"
}

# Count the procedures under a namespace in this interpreter
proc count_procedures {space} {
    set count [llength [info procs ${space}::*]]
    foreach child [namespace children $space] {
        incr count [count_procedures $child]
    }
    return $count
}

# Load a package folder in its own tclsh
proc load_package {lib} {
    set status [catch {exec [info nameofexecutable] [file join $::folder load.tcl] $lib 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# List a package's procedures in its own tclsh
proc list_procedures {args} {
    return [exec [info nameofexecutable] [file join $::folder procedures.tcl] {*}$args 2>@1]
}

# Copy the package with a made-up extra file
proc copy_with_extra {} {
    set copy [file join $::folder copy lib]
    file delete -force [file dirname $copy]
    file mkdir [file dirname $copy]
    file copy [file join $::test_root lib] $copy
    ::broscil::write_text [file join $copy broscil library extra.tcl] "# Made-up extra file\n"
    return $copy
}

set files [::broscil::package_files $package]
set util [file join $package common util.tcl]
puts "sources.test: [llength $files] package files under lib/broscil/"

test sources-1.1 {loading the package sources each of its files once} -body {
    load_package [file join $test_root lib]
} -result [list 0 [llength $files]]

test sources-1.2 {a made-up extra file fails the load's check} -body {
    load_package [copy_with_extra]
} -result {1 {check_sources: library/extra.tcl is never sourced}}

test sources-1.3 {a file sourced twice fails} -body {
    ::broscil::check_sources $package [concat $files [list $util]]
} -returnCodes error -result {check_sources: common/util.tcl is sourced 2 times}

test sources-1.4 {a file left out fails} -body {
    ::broscil::check_sources $package [lsearch -all -inline -exact -not $files $util]
} -returnCodes error -result {check_sources: common/util.tcl is never sourced}

test sources-1.5 {a sourced path under the folder that is no package file fails} -body {
    ::broscil::check_sources $package [concat $files [list [file join $package common gone.tcl]]]
} -returnCodes error -result {check_sources: common/gone.tcl is sourced but is no package file}

test sources-1.6 {paths outside the folder and the package index are not counted} -body {
    ::broscil::check_sources $package [concat [list /usr/share/tcltk/tcllib/json/json.tcl [file join $package pkgIndex.tcl]] $files]
} -result [llength $files]

test sources-1.7 {a missing folder fails} -body {
    ::broscil::check_sources [file join $folder no_such_package] $files
} -returnCodes error -match glob -result {check_sources: no package folder *}

test sources-1.8 {an empty list of sourced files fails} -body {
    ::broscil::check_sources $package {}
} -returnCodes error -result {check_sources: no file was sourced}

test sources-1.9 {a file read never and one read twice are both named} -body {
    ::broscil::check_sources $package [concat [lsearch -all -inline -exact -not $files $util] [list [file join $package rings rings.tcl]]]
} -returnCodes error -result {check_sources: common/util.tcl is never sourced; rings/rings.tcl is sourced 2 times}

test sources-1.10 {a package of the same version on TCLLIBPATH does not stand in for the copy} -setup {
    set saved [expr {[info exists ::env(TCLLIBPATH)] ? $::env(TCLLIBPATH) : ""}]
    set ::env(TCLLIBPATH) [list [file join $test_root lib]]
} -body {
    load_package [copy_with_extra]
} -cleanup {
    if {$saved eq ""} {
        unset ::env(TCLLIBPATH)
    } else {
        set ::env(TCLLIBPATH) $saved
    }
} -result {1 {check_sources: library/extra.tcl is never sourced}}

test sources-2.1 {the files loaded in reverse order give the same procedures and exports} -body {
    set lib [file join $test_root lib]
    set normal [list_procedures $lib]
    set reverse [list_procedures $lib -reverse $::broscil::parts]
    puts "sources.test: [llength [split $normal \n]] procedures and exports, each order"
    list [expr {$normal eq $reverse}] [expr {[llength [split $normal \n]] - 1}]
} -result [list 1 [count_procedures ::broscil]]

cleanupTests
