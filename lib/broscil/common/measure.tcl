# ngspice log reading

namespace eval ::broscil::measure {}

# Read measurements from an ngspice log
# Every expected name must appear once with a number. Any error line, a failed measure
# or a name that is missing fails, naming the job folder and the last lines of the log.
proc ::broscil::measure::read_log {path expected} {
    if {![file exists $path]} {
        ::broscil::fail "ngspice log $path is missing" LOG
    }
    set text [::broscil::read_text $path]
    set lines [split $text \n]
    set tail [join [lrange $lines end-14 end] \n]
    set where [file dirname $path]

    # Refuse error lines
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!} $line]} {
            ::broscil::fail "ngspice job $where: '[string trim $line]'\n$tail" LOG
        }
    }

    # Collect name = value lines
    set found [dict create]
    foreach line $lines {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name ni $expected} {
                continue
            }
            if {[dict exists $found $name]} {
                ::broscil::fail "ngspice job $where: measurement $name appears twice\n$tail" LOG
            }
            if {![::broscil::is_number $value]} {
                ::broscil::fail "ngspice job $where: measurement $name is '$value', not a number\n$tail" LOG
            }
            dict set found $name $value
        }
    }

    # Require every expected name
    foreach name $expected {
        if {![dict exists $found $name]} {
            ::broscil::fail "ngspice job $where: measurement $name is missing\n$tail" LOG
        }
    }
    return $found
}

# namespace ::broscil::measure
