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
proc ::broscil::libread::body {path tokensName positionName type arguments} {
    upvar 1 $tokensName tokens $positionName position
    set attributes [dict create]
    set children {}
    while {1} {
        set name [next $path tokens position]
        if {$name eq "\}"} {
            break
        }
        set mark [next $path tokens position]
        if {$mark eq ":"} {
            dict set attributes $name [words $path tokens position ";"]
        } elseif {$mark eq "("} {
            set values [words $path tokens position )]
            set after [lindex $tokens $position 0]
            if {$after eq "\{"} {
                incr position
                lappend children [body $path tokens position $name $values]
            } else {
                if {$after eq ";"} {
                    incr position
                }
                dict lappend attributes $name {*}$values
            }
        } else {
            ::broscil::fail "read_liberty: $path line [lindex $tokens $position-1 1]: '$name' is followed by '$mark', not ':' or '('" LIBERTY
        }
    }
    return [list $type $arguments $attributes $children]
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

# Return one table of a timing arc
# Returns index_1, index_2 and rows; the index comes from the table or its template.
proc ::broscil::libread::table {library cell pin related table} {
    set groups {}
    foreach timing [children [pin $library $cell $pin] timing] {
        set attributes [lindex $timing 2]
        if {[dict exists $attributes related_pin] && [dict get $attributes related_pin] eq $related
                && ![dict exists $attributes when]} {
            lappend groups {*}[children $timing $table]
        }
    }
    if {[llength $groups] != 1} {
        ::broscil::fail "read_liberty: $cell $related to $pin has [llength $groups] $table tables without a when" LIBERTY
    }
    set group [lindex $groups 0]
    set attributes [lindex $group 2]
    set template [lindex [children $library lu_table_template [lindex $group 1 0]] 0]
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

# namespace ::broscil::libread
