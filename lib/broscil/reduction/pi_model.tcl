# Net reduction: moments, pi model and Elmore delay

namespace eval ::broscil {
    namespace export reduce_nets
}

# Hold the reduction's rules
# A net whose resistance from the driver to every node is under lumped_ohms is a lumped C.
# Ceff stops when a step moves it by less than ceff_tolerance, and fails after ceff_steps.
namespace eval ::broscil::reduce {
    variable lumped_ohms 1.0
    variable ceff_tolerance 0.001
    variable ceff_steps 20
}

# Walk a net's resistor tree from its driver
# Returns the nodes in breadth-first order, each node's parent and resistance to it, its
# capacitance (with any extra capacitance by node) and its resistance from the driver. A
# loop, a node that no resistor joins to the driver, or a value that is not a
# non-negative number fails.
proc ::broscil::reduce::tree {net {extra {}}} {
    set name [dict get $net name]
    set driver [lindex [dict keys [dict get $net pins]] 0]

    # Add up each node's capacitance
    set caps [dict create]
    foreach node [dict keys [dict get $net pins]] {
        dict set caps $node 0.0
    }
    foreach cap [concat [dict get $net caps] [dict_pairs $extra]] {
        if {[llength $cap] != 2} {
            ::broscil::fail "net $name: capacitance '$cap' is not {node femtofarads}" REDUCE
        }
        lassign $cap node value
        check_value $name "capacitance on $node" $value
        if {![dict exists $caps $node]} {
            dict set caps $node 0.0
        }
        dict set caps $node [expr {[dict get $caps $node] + $value}]
    }

    # List each node's resistors
    set neighbours [dict create]
    foreach resistor [dict get $net resistors] {
        if {[llength $resistor] != 3} {
            ::broscil::fail "net $name: resistor '$resistor' is not {node node ohms}" REDUCE
        }
        lassign $resistor a b value
        check_value $name "resistor $a $b" $value
        if {$a eq $b} {
            ::broscil::fail "net $name is not a tree: resistor $a $b closes a loop on itself" REDUCE
        }
        dict lappend neighbours $a [list $b $value]
        dict lappend neighbours $b [list $a $value]
        foreach node [list $a $b] {
            if {![dict exists $caps $node]} {
                dict set caps $node 0.0
            }
        }
    }

    # Walk from the driver
    set order [list $driver]
    set parent [dict create $driver ""]
    set ohms [dict create $driver 0.0]
    set path [dict create $driver 0.0]
    for {set position 0} {$position < [llength $order]} {incr position} {
        set node [lindex $order $position]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach pair [dict get $neighbours $node] {
            lassign $pair next value
            if {![dict exists $parent $next]} {
                dict set parent $next $node
                dict set ohms $next $value
                dict set path $next [expr {[dict get $path $node] + $value}]
                lappend order $next
            }
        }
    }

    # Refuse floating nodes and loops
    set floating [lmap node [dict keys $caps] {expr {[dict exists $parent $node] ? [continue] : $node}}]
    if {[llength $floating]} {
        ::broscil::fail "net $name: no resistor joins [join [lsort $floating] {, }] to the driver $driver" REDUCE
    }
    set count [llength [dict get $net resistors]]
    if {$count != [llength $order] - 1} {
        ::broscil::fail "net $name is not a tree: $count resistors join [llength $order] nodes, so they close a loop" REDUCE
    }
    return [dict create name $name driver $driver order $order parent $parent ohms $ohms caps $caps path $path]
}

# Turn a dict into a list of pairs
proc ::broscil::reduce::dict_pairs {values} {
    if {[catch {dict size $values}]} {
        ::broscil::fail "extra capacitance '$values' is not a dict of node and femtofarads" REDUCE
    }
    set pairs {}
    dict for {node value} $values {
        lappend pairs [list $node $value]
    }
    return $pairs
}

# Check a resistance or capacitance
proc ::broscil::reduce::check_value {name what value} {
    if {![::broscil::is_number $value] || $value < 0} {
        ::broscil::fail "net $name: $what is '$value', not a number of at least 0" REDUCE
    }
}

# Compute a tree's driving-point moments and Elmore delays
# One pass from the leaves: a subtree of moments a1, a2, a3 seen through a resistor R
# becomes a1, a2 - R a1^2, a3 - 2 R a1 a2 + R^2 a1^3, and siblings add. Moments are
# returned in fF, fF ps and fF ps^2 (y2 is negative), Elmore delays in ps at every node.
proc ::broscil::reduce::moments {tree} {
    set caps [dict get $tree caps]
    set ohms [dict get $tree ohms]
    set parent [dict get $tree parent]
    foreach node [dict get $tree order] {
        set y($node) [list [dict get $caps $node] 0.0 0.0]
    }

    # Fold each subtree into its parent
    foreach node [lreverse [dict get $tree order]] {
        set up [dict get $parent $node]
        if {$up eq ""} {
            continue
        }
        lassign $y($node) a1 a2 a3
        set r [expr {[dict get $ohms $node] * 1e-3}]
        lassign $y($up) b1 b2 b3
        set y($up) [list [expr {$b1 + $a1}] [expr {$b2 + $a2 - $r * $a1 * $a1}] \
            [expr {$b3 + $a3 - 2.0 * $r * $a1 * $a2 + $r * $r * $a1 * $a1 * $a1}]]
    }

    # Add each resistor's share of the Elmore delay
    # The Elmore delay at a node is the sum over the resistors on its path of each
    # resistor's value times the capacitance below it.
    set elmore [dict create]
    foreach node [dict get $tree order] {
        set up [dict get $parent $node]
        if {$up eq ""} {
            dict set elmore $node 0.0
            continue
        }
        dict set elmore $node [expr {[dict get $elmore $up] + [dict get $ohms $node] * 1e-3 * [lindex $y($node) 0]}]
    }
    lassign $y([dict get $tree driver]) y1 y2 y3
    return [dict create y1 $y1 y2 $y2 y3 $y3 elmore $elmore]
}

# Fit the pi model to the moments (O'Brien and Savarino)
# The far capacitor is y2^2/y3, the resistor -y3^2/y2^3 and the near capacitor, at the
# driver, y1 less the far one. A net under the lumped limit is a lumped C, near only.
proc ::broscil::reduce::pi {name moments resistance} {
    variable lumped_ohms
    set y1 [dict get $moments y1]
    set y2 [dict get $moments y2]
    set y3 [dict get $moments y3]
    if {$resistance < $lumped_ohms} {
        return [dict create near $y1 resistance 0.0 far 0.0 lumped 1]
    }
    foreach {label value} [list y1 $y1 -y2 [expr {-$y2}] y3 $y3] {
        if {!($value > 0)} {
            ::broscil::fail "net $name: moment $label is [format %.6g $value], not positive, so no pi model fits" REDUCE
        }
    }
    set far [expr {$y2 * $y2 / $y3}]
    set resistance [expr {-1e3 * $y3 * $y3 / ($y2 * $y2 * $y2)}]
    set near [expr {$y1 - $far}]
    if {$near < -1e-9 * $y1} {
        ::broscil::fail "net $name: the pi's near capacitor comes out [format %.6g $near] fF, below zero" REDUCE
    }
    return [dict create near [expr {max($near, 0.0)}] resistance $resistance far $far lumped 0]
}

# Reduce one net
# Returns the tree, its moments and the pi, with the extra capacitance by node added.
proc ::broscil::reduce::net {net {extra {}}} {
    set tree [tree $net $extra]
    set moments [moments $tree]
    set resistance [tcl::mathfunc::max {*}[dict values [dict get $tree path]]]
    set model [pi [dict get $net name] $moments $resistance]
    return [dict create tree $tree moments $moments pi $model resistance $resistance]
}

# Reduce the nets of a SPEF
# Every net gets its moments, pi model and Elmore delay to each load pin, from its own
# capacitance. With a Liberty, each load pin adds its capacitance of each edge: its rise
# capacitance to the written pi and Elmore delays, which a rising output sees, its fall
# capacitance to the falling ones, and each edge's own to Ceff. Given a slew too,
# a net driven by a cell of the Liberty gets, for each related pin and output edge, its
# Ceff at that input slew: the Thevenin driver's, and the ramp driver's beside it.
proc ::broscil::reduce_nets {args} {
    lassign [parse_args reduce_nets $args {-liberty -slew -nets} {}] options positional
    if {[llength $positional] != 1} {
        fail "reduce_nets: give one SPEF file (reduce_nets ?-liberty FILE ?-slew NS?? ?-nets NAMES? SPEF)"
    }
    set slew ""
    if {[dict exists $options -slew]} {
        set slew [dict get $options -slew]
        check_positive reduce_nets -slew $slew
        if {![dict exists $options -liberty]} {
            fail "reduce_nets: -slew needs -liberty, whose tables give Ceff"
        }
    }
    if {[dict exists $options -liberty]} {
        set library [libread::read [dict get $options -liberty]]
    }
    set spef [read_spef [lindex $positional 0]]
    set names [expr {[dict exists $options -nets] ? [dict get $options -nets] : [dict keys [dict get $spef nets]]}]

    set results [dict create]
    foreach name $names {
        if {![dict exists $spef nets $name]} {
            fail "reduce_nets: [lindex $positional 0] has no net $name"
        }
        set net [dict get $spef nets $name]
        set reduced [reduce::net $net]
        set pins [dict get $net pins]
        set driver [lindex [dict keys $pins] 0]
        set loads [lrange [dict keys $pins] 1 end]
        set moments [dict get $reduced moments]
        set result [dict create driver $driver loads $loads \
            capacitance [dict get $moments y1] resistance [dict get $reduced resistance] \
            moments [dict create y1 [dict get $moments y1] y2 [dict get $moments y2] y3 [dict get $moments y3]] \
            pi [dict get $reduced pi] elmore [reduce::load_elmore $moments $loads] ceff {}]
        if {![info exists library]} {
            dict set results $name $result
            continue
        }

        # Add the load pins
        set extra [dict create rise {} fall {}]
        foreach pin $loads {
            set load_data [dict get $pins $pin]
            if {[reduce::cell_pin $load_data]} {
                foreach edge {rise fall} {
                    dict set extra $edge $pin [reduce::pin_capacitance $library [dict get $load_data cell] [lindex [split $pin :] 1] $edge]
                }
            }
        }
        dict set result pins $extra
        foreach {key edge} {written rise falling fall} {
            set loaded [reduce::net $net [dict get $extra $edge]]
            dict set result $key [dict create capacitance [dict get $loaded moments y1] \
                pi [dict get $loaded pi] elmore [reduce::load_elmore [dict get $loaded moments] $loads]]
        }

        # Compute Ceff for a cell driver at the slew
        set data [dict get $pins $driver]
        if {$slew ne "" && [reduce::cell_pin $data]} {
            set cell [dict get $data cell]
            set output [lindex [split $driver :] 1]
            dict set result cell $cell
            dict set result slew $slew
            foreach edge {rise fall} {
                set loaded [reduce::net $net [dict get $extra $edge]]
                set model [dict get $loaded pi]
                foreach related [reduce::related_pins $library $cell $output] {
                    set tables [reduce::driver $library $cell $output $related $edge]
                    set figures [reduce::ceff "$name $related $edge" $model $tables $slew]
                    set ramp [reduce::ceff "$name $related $edge" $model $tables $slew ramp]
                    dict set figures ramp_ceff [dict get $ramp ceff]
                    dict set figures ramp_steps [dict get $ramp steps]
                    dict set figures total [expr {[dict get $model near] + [dict get $model far]}]
                    dict set figures pi $model
                    dict set figures elmore [reduce::load_elmore [dict get $loaded moments] $loads]
                    dict set result ceff $related $edge $figures
                }
            }
        }
        dict set results $name $result
    }
    return $results
}

# Pick the load pins' Elmore delays
proc ::broscil::reduce::load_elmore {moments loads} {
    set elmore [dict create]
    foreach pin $loads {
        dict set elmore $pin [dict get $moments elmore $pin]
    }
    return $elmore
}

# namespace ::broscil::reduce
