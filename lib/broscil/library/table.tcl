# Tables, interpolation and refinement

namespace eval ::broscil::table {}

# Find the interval that holds a value
# A value outside the index is an error: no table is read by extrapolation.
proc ::broscil::table::interval {index value name} {
    set count [llength $index]
    if {$count < 2} {
        ::broscil::fail "table $name: index '$index' needs at least two values" TABLE
    }
    if {![inside $index $value]} {
        ::broscil::fail "table $name: $value lies outside the index [lindex $index 0] to [lindex $index end]" TABLE
    }
    for {set position 0} {$position < $count - 2} {incr position} {
        if {$value <= [lindex $index $position+1]} {
            break
        }
    }
    return $position
}

# Tell whether a value lies inside an index
# A value within a billionth of the index's span past either end counts as inside.
proc ::broscil::table::inside {index value} {
    set first [lindex $index 0]
    set last [lindex $index end]
    set tolerance [expr {1e-9 * ($last - $first)}]
    return [expr {$value >= $first - $tolerance && $value <= $last + $tolerance}]
}

# Interpolate a table bilinearly
# Values are rows by index_1, columns by index_2, as in Liberty.
proc ::broscil::table::lookup {index_1 index_2 values x y {name table}} {
    if {[llength $values] != [llength $index_1]} {
        ::broscil::fail "table $name: [llength $values] rows for [llength $index_1] index_1 values" TABLE
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            ::broscil::fail "table $name: a row of [llength $row] values for [llength $index_2] index_2 values" TABLE
        }
    }
    set i [interval $index_1 $x $name]
    set j [interval $index_2 $y $name]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 $i+1]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i $j+1]
    set v10 [lindex $values $i+1 $j]
    set v11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# Judge a midpoint against the interpolated value
# A point is gained where the two differ by more than the larger of 2 % of the simulated
# value and 1 ps. Times are in ns. Returns the miss as a multiple of that bound.
proc ::broscil::table::miss {simulated interpolated} {
    foreach value [list $simulated $interpolated] {
        if {![::broscil::is_number $value]} {
            ::broscil::fail "refinement: '$value' is not a number" TABLE
        }
    }
    set bound [expr {max(0.02 * abs($simulated), 0.001)}]
    return [expr {abs($simulated - $interpolated) / $bound}]
}

# Decide whether a midpoint needs a grid point
proc ::broscil::table::needs_point {simulated interpolated} {
    return [expr {[miss $simulated $interpolated] > 1.0}]
}

# Pick the worst side state
# The worst is the largest value; ties keep the first state listed.
proc ::broscil::table::worst {candidates} {
    if {[llength $candidates] == 0 || [llength $candidates] % 2} {
        ::broscil::fail "worst side state: '$candidates' is not a list of states and values" TABLE
    }
    set first 1
    foreach {state value} $candidates {
        if {![::broscil::is_number $value]} {
            ::broscil::fail "worst side state: state '$state' has '$value', not a number" TABLE
        }
        if {$first || $value > $largest} {
            set best $state
            set largest $value
            set first 0
        }
    }
    return [list $best $largest]
}

# Insert a value into an index
proc ::broscil::table::insert {index value} {
    return [lsort -real -unique [concat $index [list $value]]]
}

# namespace ::broscil::table
