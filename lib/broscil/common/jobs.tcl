# Job folders and the job pool

package require sha256

namespace eval ::broscil::jobs {
    variable running
    array set running {}
    variable output
    array set output {}
    variable environment [dict create]
    variable statistics [dict create started 0 reused 0 seconds 0.0]
    variable suffix "\n* one thread a run\nset num_threads=1\n"
}

# Hash what every simulation loads
# The kit's models, its OSDI files, the .spiceinit and the ngspice version; hashed once a
# process and kit with sha256sum, because the OSDI files are megabytes.
proc ::broscil::jobs::environment {} {
    variable environment
    variable suffix
    lassign [::broscil::kit_simulation] base name files
    if {[dict exists $environment $files]} {
        return [dict get $environment $files]
    }
    if {[catch {exec sha256sum {*}$files} sums]} {
        ::broscil::fail "cannot hash the kit's simulation files: $sums" JOB
    }
    if {[catch {exec ngspice -v} version]} {
        ::broscil::fail "cannot run ngspice -v: $version" JOB
    }
    dict set environment $files [sha2::sha256 -hex "$sums\n$version\n$suffix"]
    return [dict get $environment $files]
}

# Make a job folder
# The key hashes the deck text, which carries the cell netlist, and the simulation
# environment, so a rerun reuses finished jobs and a changed input makes a new job.
proc ::broscil::jobs::prepare {run deck expected} {
    variable suffix
    set key [string range [sha2::sha256 -hex "$deck\n[environment]"] 0 23]
    set folder [file join $run jobs $key]
    if {![file exists [file join $folder results.txt]]} {
        file mkdir $folder
        ::broscil::write_text [file join $folder deck.sp] $deck
        ::broscil::write_text [file join $folder .spiceinit] [::broscil::read_text [::broscil::kit_file spiceinit]]$suffix
    }
    return [dict create key $key folder $folder expected $expected]
}

# Read a finished job's results
# A results file is read as strictly as a log: every expected name once, each a number.
proc ::broscil::jobs::read_results {job} {
    set path [file join [dict get $job folder] results.txt]
    set text [::broscil::read_text $path]
    if {[catch {dict size $text}] || [dict size $text] != [llength [dict get $job expected]]} {
        ::broscil::fail "job results $path are garbled" JOB
    }
    foreach name [dict get $job expected] {
        if {![dict exists $text $name] || ![::broscil::is_number [dict get $text $name]]} {
            ::broscil::fail "job results $path lack a number for $name" JOB
        }
    }
    return $text
}

# Write a finished job's results
# Written beside and renamed, so an interrupted write leaves no results file.
proc ::broscil::jobs::write_results {job found} {
    set path [file join [dict get $job folder] results.txt]
    ::broscil::write_text $path.part $found
    file rename -force $path.part $path
}

# Run jobs in the pool
# Finished jobs are read from their results; a job that failed before is run again.
proc ::broscil::jobs::run {jobs args} {
    variable running
    variable statistics
    lassign [::broscil::parse_args jobs::run $args {-workers -label} {}] options positional
    set workers [expr {[dict exists $options -workers] ? [dict get $options -workers] : [cores]}]
    if {![string is integer -strict $workers] || $workers < 1} {
        ::broscil::fail "jobs::run: -workers must be a whole number of at least 1, not '$workers'" JOB
    }
    set label [expr {[dict exists $options -label] ? [dict get $options -label] : "jobs"}]
    set results [dict create]
    set queue {}

    # Reuse finished jobs
    foreach job $jobs {
        set key [dict get $job key]
        if {[dict exists $results $key]} {
            continue
        }
        if {[file exists [file join [dict get $job folder] results.txt]]} {
            dict set results $key [read_results $job]
            dict incr statistics reused
        } else {
            lappend queue $job
            dict set results $key {}
        }
    }
    set total [llength $queue]
    if {$total == 0} {
        return $results
    }

    # Start and collect processes
    ::broscil::say "$label: $total runs on $workers workers, [expr {[dict size $results] - $total}] reused"
    lassign [::broscil::kit_simulation] ::env(PDK_ROOT) ::env(PDK)
    set failures {}
    set finished 0
    set step [expr {max(1, $total / 10)}]
    array unset running
    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < $workers && [llength $failures] == 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {[catch {start $job} message]} {
                lappend failures "ngspice job [dict get $job folder] did not start: $message"
            }
        }
        if {[array size running] == 0} {
            break
        }
        vwait ::broscil::jobs::event
        lassign $::broscil::jobs::event key status seconds
        set job $running($key)
        unset running($key)
        dict set statistics seconds [expr {[dict get $statistics seconds] + $seconds}]
        dict incr statistics started
        set log [file join [dict get $job folder] ngspice.log]
        if {$status ne "ok"} {
            set tail [join [lrange [split [::broscil::read_text $log] \n] end-14 end] \n]
            lappend failures "ngspice job [dict get $job folder] exited with $status\n$tail"
            continue
        }
        if {[catch {::broscil::measure::read_log $log [dict get $job expected]} found]} {
            lappend failures $found
            continue
        }
        write_results $job $found
        dict set results $key $found
        incr finished
        if {$finished % $step == 0 || $finished == $total} {
            ::broscil::say "$label: $finished/$total runs"
        }
    }
    if {[llength $failures]} {
        ::broscil::fail "$label: [llength $failures] runs failed; the first:\n[lindex $failures 0]" JOB
    }
    return $results
}

# Start one ngspice process
proc ::broscil::jobs::start {job} {
    variable running
    variable output
    set folder [dict get $job folder]
    set here [pwd]
    cd $folder
    set status [catch {open [list |ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        return -code error $channel
    }
    fconfigure $channel -blocking 0
    set running([dict get $job key]) $job
    set output($channel) ""
    fileevent $channel readable [list ::broscil::jobs::finish $channel $job [clock milliseconds]]
}

# Collect one finished process
proc ::broscil::jobs::finish {channel job started} {
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    ::broscil::write_text [file join [dict get $job folder] ngspice.log] $output($channel)
    unset output($channel)
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "status [lindex $code 2]" : $message}]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set ::broscil::jobs::event [list [dict get $job key] $status $seconds]
}

# Count the cores
proc ::broscil::jobs::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        ::broscil::fail "cannot count the cores with nproc: $count" JOB
    }
    return $count
}

# Return the run statistics
proc ::broscil::jobs::statistics {} {
    variable statistics
    return $statistics
}

# namespace ::broscil::jobs
