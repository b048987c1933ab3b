# Package files: every file sourced once

package require fileutil

# List the package's files
# Every .tcl file under the folder at any depth but pkgIndex.tcl, which package require
# reads before the package loads.
proc ::broscil::package_files {folder} {
    set files [fileutil::findByPattern [file normalize $folder] -glob *.tcl]
    return [lsort [lmap path $files {expr {[file tail $path] eq "pkgIndex.tcl" ? [continue] : $path}}]]
}

# Check that loading sourced every package file exactly once
# The sourced list holds every path that source read while the package loaded, as a trace
# on source records it; paths outside the folder (tcllib's packages) and the package index
# are not counted.
proc ::broscil::check_sources {folder sourced} {
    if {![file isdirectory $folder]} {
        fail "check_sources: no package folder $folder" PACKAGE
    }
    if {![llength $sourced]} {
        fail "check_sources: no file was sourced" PACKAGE
    }
    set folder [file normalize $folder]

    # Count each file's loads
    set counts [dict create]
    foreach file [package_files $folder] {
        dict set counts $file 0
    }
    set strays {}
    foreach path $sourced {
        set path [file normalize $path]
        if {[string first $folder/ $path] != 0 || [file tail $path] eq "pkgIndex.tcl"} {
            continue
        }
        if {[dict exists $counts $path]} {
            dict incr counts $path
        } else {
            lappend strays $path
        }
    }

    # Name the files read never, twice or from nowhere
    set problems {}
    dict for {file count} $counts {
        set name [string range $file [string length $folder]+1 end]
        if {$count == 0} {
            lappend problems "$name is never sourced"
        } elseif {$count > 1} {
            lappend problems "$name is sourced $count times"
        }
    }
    foreach path $strays {
        lappend problems "[string range $path [string length $folder]+1 end] is sourced but is no package file"
    }
    if {[llength $problems]} {
        fail "check_sources: [join $problems {; }]" PACKAGE
    }
    return [dict size $counts]
}

# namespace ::broscil
