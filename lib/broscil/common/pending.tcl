# Pending list

namespace eval ::broscil::pending {
    # Accuracy checks: signoff's arcs and reference, and the project's own accuracy gates
    variable accuracy {
        {^[^:]+:arcs(:|$)}
        {^[^:]+:reference(:|$)}
        {kit_median}
        {^[^:]+:accuracy(:|$)}
    }
}

# Read the pending list
# Each row is a key and a reason; a row with no reason is garbled and fails.
proc ::broscil::pending::read {path} {
    if {![file readable $path]} {
        ::broscil::fail "pending list $path is missing" PENDING
    }
    set rows {}
    set number 0
    foreach line [split [::broscil::read_text $path] \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::broscil::fail "pending list $path line $number has a key and no reason: '$line'" PENDING
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# List the rows that name an accuracy check
# A part of the mission that is not built yet may name one; any other row may not.
proc ::broscil::pending::accuracy_rows {rows} {
    variable accuracy
    set found {}
    foreach row $rows {
        lassign $row key reason
        if {[string match "not built yet*" $reason]} {
            continue
        }
        foreach pattern $accuracy {
            if {[regexp $pattern $key]} {
                lappend found $row
                break
            }
        }
    }
    return $found
}

# List capped grids that have no row
# A grid that reached the point cap is a listed miss under char:capped:CORNER/CELL/OUTPUT/RELATED.
proc ::broscil::pending::unlisted_capped {rows corner} {
    set keys [lmap row $rows {lindex $row 0}]
    set missing {}
    foreach entry [::broscil::capped_grids $corner] {
        lassign $entry id axes
        set key "char:capped:[join $id /]"
        if {$key ni $keys} {
            lappend missing [list $key $axes]
        }
    }
    return $missing
}

# List closed-form misses and rows that disagree
# Every miss needs the row closed_form:NAME:FIGURE whose reason starts with the figure's
# letter and its signed error in percent, within half a point; a row with no miss under it
# must go. Returns the unlisted keys, the stale keys and the rows with a wrong error.
proc ::broscil::pending::closed_form {rows misses} {
    set wanted [dict create]
    foreach miss $misses {
        lassign $miss name figure error
        dict set wanted "closed_form:$name:$figure" [list [string toupper [string index $figure 0]] [expr {100.0 * $error}]]
    }
    lassign [listed $rows closed_form: [dict keys $wanted]] unlisted stale
    set listed [dict create]
    foreach row $rows {
        dict set listed [lindex $row 0] [lindex $row 1]
    }
    set wrong {}
    dict for {key expected} $wanted {
        if {$key in $unlisted} {
            continue
        }
        lassign $expected letter error
        if {![regexp {^([RC]) ([-+][0-9]+(?:\.[0-9]+)?) %} [dict get $listed $key] -> given value]
                || $given ne $letter || abs($value - $error) > 0.5} {
            lappend wrong [list $key [format "%s %+.1f %%" $letter $error]]
        }
    }
    return [list $unlisted $stale $wrong]
}

# Compare the rows under a prefix with the keys that must stand
# Returns the keys without a row and the rows under the prefix without a key.
proc ::broscil::pending::listed {rows prefix keys} {
    set listed [lmap row $rows {expr {[string match $prefix* [lindex $row 0]] ? [lindex $row 0] : [continue]}}]
    set unlisted [lmap key $keys {expr {$key in $listed ? [continue] : $key}}]
    set stale [lmap key $listed {expr {$key in $keys ? [continue] : $key}}]
    return [list $unlisted $stale]
}

# namespace ::broscil::pending
