# Liberty reader

namespace eval ::broscil::libread {}

# Read a Liberty file into a group tree
# A group is {type arguments attributes children}; attributes is a dict of simple and
# complex attributes, each value a list of its words. A quoted list of numbers is one word
# holding the numbers, so each row of a table stays a row.
proc ::broscil::libread::read {path} {
    if {![file readable $path]} {
        ::broscil::fail "read_liberty: cannot read $path" LIBERTY
    }
    set tokens [tokens $path [::broscil::read_text $path]]
    set position 0
    if {[llength $tokens] == 0} {
        ::broscil::fail "read_liberty: $path is empty" LIBERTY
    }
    set first [lindex $tokens 0 1]
    set top [group $path tokens position]
    if {[lindex $top 0] ne "library"} {
        ::broscil::fail "read_liberty: $path line $first does not open with a library group" LIBERTY
    }
    if {$position < [llength $tokens]} {
        ::broscil::fail "read_liberty: $path line [lindex $tokens $position 1] has text after its library group" LIBERTY
    }
    return $top
}

# Split Liberty text into tokens with their line numbers
# Comments and backslash-newlines become spaces, newlines kept, so every token keeps its line.
proc ::broscil::libread::tokens {path text} {
    set clean ""
    set from 0
    foreach pair [regexp -all -indices -inline {/\*.*?\*/} $text] {
        lassign $pair start end
        append clean [string range $text $from [expr {$start - 1}]]
        append clean [regsub -all {[^\n]} [string range $text $start $end] " "]
        set from [expr {$end + 1}]
    }
    append clean [string range $text $from end]
    regsub -all {\\(?=\n)} $clean " " clean
    set tokens {}
    set line 1
    set scanned 0
    foreach pair [regexp -all -indices -inline {"[^"]*"|"|/\*|[{}();:,]|[^\s{}();:,"]+} $clean] {
        lassign $pair start end
        incr line [regexp -all {\n} [string range $clean $scanned [expr {$start - 1}]]]
        set token [string range $clean $start $end]
        if {$token eq "\""} {
            ::broscil::fail "read_liberty: $path line $line has a quote left open" LIBERTY
        }
        if {$token eq "/*"} {
            ::broscil::fail "read_liberty: $path line $line has a comment left open" LIBERTY
        }
        lappend tokens [list $token $line]
        set scanned $start
    }
    return $tokens
}

# Parse one group
proc ::broscil::libread::group {path tokensName positionName} {
    upvar 1 $tokensName tokens $positionName position
    set type [next $path tokens position]
    expect $path tokens position (
    set arguments [words $path tokens position )]
    expect $path tokens position "\{"
    return [body $path tokens position $type $arguments]
}

# Parse a group's body up to its closing brace
# The line of each attribute goes to linesName when one is given. A timing or
# internal_power group's when must parse, and no two of a group's children of one type,
# related pin and timing type may hold the same when.
proc ::broscil::libread::body {path tokensName positionName type arguments {linesName ""}} {
    upvar 1 $tokensName tokens $positionName position
    if {$linesName ne ""} {
        upvar 1 $linesName lines
    }
    set lines [dict create]
    set attributes [dict create]
    set children {}
    set seen [dict create]
    while {1} {
        set line [lindex $tokens $position 1]
        set name [next $path tokens position]
        if {$name eq "\}"} {
            break
        }
        set mark [next $path tokens position]
        if {$mark eq ":"} {
            dict set attributes $name [words $path tokens position ";"]
            dict set lines $name $line
            if {$name eq "when" && $type in {timing internal_power}} {
                condition "$path line $line" [join [dict get $attributes when]]
            }
        } elseif {$mark eq "("} {
            set values [words $path tokens position )]
            set after [lindex $tokens $position 0]
            if {$after eq "\{"} {
                incr position
                set child [body $path tokens position $name $values child_lines]
                lappend children $child

                # Refuse a when repeated among the arcs
                set child_attributes [lindex $child 2]
                if {$name in {timing internal_power} && [dict exists $child_attributes when]} {
                    set key [list $name [condition "$path line [dict get $child_lines when]" [join [dict get $child_attributes when]]]]
                    foreach attribute {related_pin timing_type} {
                        lappend key [expr {[dict exists $child_attributes $attribute] ? [join [dict get $child_attributes $attribute]] : ""}]
                    }
                    if {[dict exists $seen $key]} {
                        ::broscil::fail "read_liberty: $path line [dict get $child_lines when] repeats the when \"[join [dict get $child_attributes when]]\" of the $name group at line [dict get $seen $key]" LIBERTY
                    }
                    dict set seen $key [dict get $child_lines when]
                }
            } else {
                if {$after eq ";"} {
                    incr position
                }
                dict lappend attributes $name {*}$values
                dict set lines $name $line
            }
        } else {
            ::broscil::fail "read_liberty: $path line [lindex $tokens $position-1 1]: '$name' is followed by '$mark', not ':' or '('" LIBERTY
        }
    }
    return [list $type $arguments $attributes $children]
}

# Read a when into a canonical form
# Accepts Liberty's operators ! ' & * | + ^ and parentheses on pin names, 0 and 1. A
# conjunction of pins and negated pins becomes its pins and values sorted by pin, so
# "!A1&A2" and "A2 * !A1" compare equal; any other expression becomes its text with the
# spaces taken out and * and + written & and |. Where names the text for a failure.
proc ::broscil::libread::condition {where text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?|[01]|[!'&*|+^()]|\S} $text]
    set position 0
    if {[catch {
        set tree [condition_or $tokens position]
        if {$position < [llength $tokens]} {
            error "'[lindex $tokens $position]' where the condition should end"
        }
    } message]} {
        ::broscil::fail "read_liberty: $where has the garbled when \"$text\": $message" LIBERTY
    }

    # Sort a conjunction of pins
    set literals [condition_literals $tree]
    if {$literals ne ""} {
        set pairs [dict create]
        foreach {pin value} $literals {
            if {[dict exists $pairs $pin]} {
                ::broscil::fail "read_liberty: $where has the garbled when \"$text\": it names $pin twice" LIBERTY
            }
            dict set pairs $pin $value
        }
        return [join [lmap pin [lsort [dict keys $pairs]] {expr {[dict get $pairs $pin] ? $pin : "!$pin"}}] &]
    }
    return [string map {* & + |} [join $tokens ""]]
}

# Parse an or of terms: term {(| + ^) term}
proc ::broscil::libread::condition_or {tokens positionName} {
    upvar 1 $positionName position
    set tree [condition_and $tokens position]
    while {[lindex $tokens $position] in {| + ^}} {
        set operator [string map {+ |} [lindex $tokens $position]]
        incr position
        set tree [list $operator $tree [condition_and $tokens position]]
    }
    return $tree
}

# Parse an and of factors: factor {(& *) factor}
proc ::broscil::libread::condition_and {tokens positionName} {
    upvar 1 $positionName position
    set tree [condition_factor $tokens position]
    while {[lindex $tokens $position] in {& *}} {
        incr position
        set tree [list & $tree [condition_factor $tokens position]]
    }
    return $tree
}

# Parse a factor: ! factor, or a pin, constant or (or) with any postfix '
proc ::broscil::libread::condition_factor {tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list ! [condition_factor $tokens position]]
    }
    if {$token eq "("} {
        set tree [condition_or $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "a '(' left open"
        }
        incr position
    } elseif {[regexp {^[A-Za-z_01]} $token]} {
        set tree [list pin $token]
    } elseif {$token eq ""} {
        error "it ends where a pin belongs"
    } else {
        error "'$token' where a pin belongs"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list ! $tree]
    }
    return $tree
}

# List a conjunction's pins and values
# Returns pin and value pairs, or nothing where the tree is not a conjunction of pins.
proc ::broscil::libread::condition_literals {tree} {
    switch [lindex $tree 0] {
        pin {
            set pin [lindex $tree 1]
            return [expr {$pin in {0 1} ? "" : [list $pin 1]}]
        }
        ! {
            set inner [lindex $tree 1]
            if {[lindex $inner 0] eq "pin" && [lindex $inner 1] ni {0 1}} {
                return [list [lindex $inner 1] 0]
            }
            return ""
        }
        & {
            set left [condition_literals [lindex $tree 1]]
            set right [condition_literals [lindex $tree 2]]
            return [expr {$left eq "" || $right eq "" ? "" : [concat $left $right]}]
        }
    }
    return ""
}

# Take the next token
proc ::broscil::libread::next {path tokensName positionName} {
    upvar 1 $tokensName tokens $positionName position
    if {$position >= [llength $tokens]} {
        ::broscil::fail "read_liberty: $path ends inside a group at line [lindex $tokens end 1]" LIBERTY
    }
    set token [lindex $tokens $position 0]
    incr position
    return $token
}

# Expect one token
proc ::broscil::libread::expect {path tokensName positionName wanted} {
    upvar 1 $tokensName tokens $positionName position
    set token [next $path tokens position]
    if {$token ne $wanted} {
        ::broscil::fail "read_liberty: $path line [lindex $tokens $position-1 1] has '$token' where '$wanted' belongs" LIBERTY
    }
}

# Read words up to a closing token
proc ::broscil::libread::words {path tokensName positionName closing} {
    upvar 1 $tokensName tokens $positionName position
    set values {}
    while {1} {
        set token [next $path tokens position]
        if {$token eq $closing} {
            break
        }
        if {$token in {"\{" "\}" ";"}} {
            ::broscil::fail "read_liberty: $path line [lindex $tokens $position-1 1] has '$token' before '$closing'" LIBERTY
        }
        if {$token eq ","} {
            continue
        }
        if {[string index $token 0] eq "\""} {
            set inner [string range $token 1 end-1]
            if {[regexp {^[\s0-9eE.+,-]+$} $inner] && [string match *,* $inner]} {
                lappend values [regexp -all -inline {[^\s,]+} $inner]
            } else {
                lappend values $inner
            }
        } else {
            lappend values $token
        }
    }
    return $values
}

# Find child groups by type and first argument
# Without an argument every group of the type is found; names are compared exactly.
proc ::broscil::libread::children {group type {argument ""}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type && ($argument eq "" || [lindex $child 1 0] eq $argument)} {
            lappend found $child
        }
    }
    return $found
}

# Refuse a Liberty made at another corner
# Its nominal voltage and temperature must be the corner's, since the caller simulates at
# the corner and compares with the Liberty.
proc ::broscil::libread::require_corner {library path corner caller code} {
    set attributes [lindex $library 2]
    foreach {key value} [list nom_voltage [dict get $corner voltage] nom_temperature [dict get $corner temperature]] {
        if {![dict exists $attributes $key] || [join [dict get $attributes $key]] != $value} {
            ::broscil::fail "$caller: $path's $key is not the corner's $value" $code
        }
    }
}

# Return one pin group of a cell
# The cell and the pin must each be there once.
proc ::broscil::libread::pin {library cell pin} {
    set cells [children $library cell $cell]
    if {[llength $cells] != 1} {
        ::broscil::fail "read_liberty: the library has [llength $cells] cells named $cell" LIBERTY
    }
    set pins [children [lindex $cells 0] pin $pin]
    if {[llength $pins] != 1} {
        ::broscil::fail "read_liberty: cell $cell has [llength $pins] pins named $pin" LIBERTY
    }
    return [lindex $pins 0]
}

# List the whens of an output's arcs from one related pin
# Returns the when of each timing group, in the file's order; the default has none.
proc ::broscil::libread::conditions {library cell pin related} {
    set found {}
    foreach timing [children [pin $library $cell $pin] timing] {
        set attributes [lindex $timing 2]
        if {[dict exists $attributes related_pin] && [join [dict get $attributes related_pin]] eq $related
                && [dict exists $attributes when]} {
            lappend found [join [dict get $attributes when]]
        }
    }
    return $found
}

# Return one table of a timing or internal power arc
# Returns index_1, index_2 and rows; the index comes from the table or its template.
# Without a when the table is the default arc's, the group with no when; with one, that
# of the group whose when is the same condition.
proc ::broscil::libread::table {library cell pin related table {when ""}} {
    set asked [expr {$when eq "" ? "" : [condition "the when asked of $cell $related to $pin" $when]}]
    set groups {}
    foreach arc [concat [children [pin $library $cell $pin] timing] [children [pin $library $cell $pin] internal_power]] {
        set attributes [lindex $arc 2]
        if {![dict exists $attributes related_pin] || [join [dict get $attributes related_pin]] ne $related} {
            continue
        }
        set found [expr {[dict exists $attributes when] ? [condition "$cell $related to $pin" [join [dict get $attributes when]]] : ""}]
        if {$found eq $asked} {
            lappend groups {*}[children $arc $table]
        }
    }
    set label [expr {$when eq "" ? "$table tables without a when" : "$table tables with the when \"$when\""}]
    if {[llength $groups] != 1} {
        ::broscil::fail "read_liberty: $cell $related to $pin has [llength $groups] $label" LIBERTY
    }
    set group [lindex $groups 0]
    set attributes [lindex $group 2]
    set template [lindex [concat [children $library lu_table_template [lindex $group 1 0]] \
        [children $library power_lut_template [lindex $group 1 0]]] 0]
    set result [dict create]
    foreach key {index_1 index_2} {
        if {[dict exists $attributes $key]} {
            dict set result $key [join [dict get $attributes $key]]
        } elseif {$template ne "" && [dict exists [lindex $template 2] $key]} {
            dict set result $key [join [dict get [lindex $template 2] $key]]
        } else {
            ::broscil::fail "read_liberty: $cell $table has no $key" LIBERTY
        }
    }
    if {![dict exists $attributes values]} {
        ::broscil::fail "read_liberty: $cell $table has no values" LIBERTY
    }
    set rows [dict get $attributes values]
    set columns [llength [dict get $result index_2]]
    set count [llength [join $rows]]
    if {$count != $columns * [llength [dict get $result index_1]]} {
        ::broscil::fail "read_liberty: $cell $table holds $count values for a [llength [dict get $result index_1]] by $columns table" LIBERTY
    }
    foreach row $rows {
        if {[llength $row] != $columns} {
            ::broscil::fail "read_liberty: $cell $table has a row of [llength $row] values for $columns loads" LIBERTY
        }
        foreach value $row {
            if {![::broscil::is_number $value]} {
                ::broscil::fail "read_liberty: $cell $table holds '$value', not a number" LIBERTY
            }
        }
    }
    dict set result rows $rows
    return $result
}

# Read a Liberty's thresholds of one edge
# Returns the slew's lower and upper levels, the input and output thresholds as fractions,
# and the slew derate. The Liberty must count time in ns and load in pF.
proc ::broscil::libread::thresholds {library edge} {
    set attributes [lindex $library 2]
    foreach {key wanted} {time_unit 1ns capacitive_load_unit {1 pf}} {
        if {![dict exists $attributes $key] || [string tolower [join [dict get $attributes $key]]] ne $wanted} {
            ::broscil::fail "libread: the Liberty's $key must be $wanted" LIBERTY
        }
    }
    set result [dict create]
    foreach {name key} [list lower slew_lower_threshold_pct_$edge upper slew_upper_threshold_pct_$edge \
            threshold output_threshold_pct_$edge input input_threshold_pct_$edge] {
        if {![dict exists $attributes $key] || ![::broscil::is_number [join [dict get $attributes $key]]]} {
            ::broscil::fail "libread: the Liberty has no number for $key" LIBERTY
        }
        dict set result $name [expr {[join [dict get $attributes $key]] / 100.0}]
    }
    set derate 1.0
    if {[dict exists $attributes slew_derate_from_library]} {
        set derate [join [dict get $attributes slew_derate_from_library]]
    }
    dict set result derate $derate
    return $result
}

# namespace ::broscil::libread
