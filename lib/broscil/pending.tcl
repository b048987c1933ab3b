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

# namespace ::broscil::pending
