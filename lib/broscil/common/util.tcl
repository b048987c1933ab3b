# Command arguments and messages

namespace eval ::broscil {
    namespace export set_var get_var
    variable vars
    array set vars {}
}

# Raise a Broscil error
proc ::broscil::fail {message {class BROSCIL}} {
    return -code error -errorcode [list BROSCIL $class] $message
}

# Print a progress line
proc ::broscil::say {message} {
    puts stdout $message
    flush stdout
}

# Parse keys and flags
# Keys take a value, flags do not. A minus sign before a digit is a number, so -40 passes as a value.
proc ::broscil::parse_args {command arguments keys flags} {
    set options [dict create]
    set positional {}
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set word [lindex $arguments $index]
        if {[string match -* $word] && ![string is double -strict $word]} {
            if {$word in $keys} {
                incr index
                if {$index >= $count} {
                    fail "$command: $word needs a value"
                }
                dict set options $word [lindex $arguments $index]
            } elseif {$word in $flags} {
                dict set options $word 1
            } else {
                fail "$command: unknown option $word (keys: [join $keys {, }]; flags: [join $flags {, }])"
            }
        } else {
            lappend positional $word
        }
    }
    return [list $options $positional]
}

# Require keys of a command
proc ::broscil::require_keys {command options keys} {
    foreach key $keys {
        if {![dict exists $options $key]} {
            fail "$command: $key is needed"
        }
    }
}

# Tell whether a word is a finite number
# Tcl's string is double accepts nan and inf, which no figure may be.
proc ::broscil::is_number {word} {
    if {![string is double -strict $word]} {
        return 0
    }
    return [expr {![catch {expr {double($word)}} value] && abs($value) < 1e300}]
}

# Check a positive number
proc ::broscil::check_positive {command name value} {
    if {![is_number $value] || $value <= 0} {
        fail "$command: $name must be a positive number, not '$value'"
    }
    return $value
}

# Check a number
proc ::broscil::check_number {command name value} {
    if {![is_number $value]} {
        fail "$command: $name must be a number, not '$value'"
    }
    return $value
}

# Check an ascending list of positive numbers
proc ::broscil::check_index {command name values} {
    if {[llength $values] < 2} {
        fail "$command: $name needs at least two values, not '$values'"
    }
    set previous 0
    foreach value $values {
        check_positive $command $name $value
        if {$value <= $previous} {
            fail "$command: $name must ascend, '$value' follows '$previous'"
        }
        set previous $value
    }
    return $values
}

# Set a characterisation variable
# Names follow production characterisers: delay_inp_rise, slew_lower_fall and so on, as fractions of VDD.
proc ::broscil::set_var {name value} {
    variable vars
    set known {
        delay_inp_rise delay_inp_fall delay_out_rise delay_out_fall
        slew_lower_rise slew_lower_fall slew_upper_rise slew_upper_fall
        capacitance_slew capacitance_load step_fraction settle_constants settle_share
    }
    if {$name ni $known} {
        fail "set_var: unknown variable $name (known: [join $known {, }])"
    }
    check_positive set_var $name $value
    set vars($name) $value
    return $value
}

# Read a characterisation variable
proc ::broscil::get_var {name} {
    variable vars
    if {![info exists vars($name)]} {
        fail "get_var: $name is not set; set it with set_var"
    }
    return $vars($name)
}

# Read a whole file
proc ::broscil::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc ::broscil::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Format a number for decks and Liberty
proc ::broscil::number {value} {
    return [format %.6g $value]
}

# namespace ::broscil
