# SPICE lines of cells and RC nets

namespace eval ::broscil::netlist {}

# Return a cell's arc from an input to an output
# With no output named, the first arc from the input.
proc ::broscil::netlist::arc_of {cell_name input {output ""}} {
    foreach arc [::broscil::cell_arcs $cell_name] {
        if {[dict get $arc related] eq $input && ($output eq "" || [dict get $arc output] eq $output)} {
            return $arc
        }
    }
    ::broscil::fail "netlist: $cell_name has no arc from $input[expr {$output eq "" ? "" : " to $output"}]" NETLIST
}

# List a cell's nodes in the order of its ports
proc ::broscil::netlist::port_nodes {cell_name nodes} {
    return [lmap port [dict get [::broscil::cell $cell_name] ports] {
        if {![dict exists $nodes $port]} {
            ::broscil::fail "netlist: $cell_name port $port has no node" NETLIST
        }
        dict get $nodes $port
    }]
}

# Write one instance of a cell
# The input is on the given node, the output on another, supplies on VDD and VSS, and every
# other input held in the first side state in which the input moves the output.
proc ::broscil::netlist::cell_line {instance cell_name input input_node output_node} {
    set arc [arc_of $cell_name $input]
    set nodes [dict create $input $input_node [dict get $arc output] $output_node VDD VDD VSS VSS]
    foreach {pin value} [dict get [lindex [dict get $arc sides] 0] side] {
        dict set nodes $pin [expr {$value ? "VDD" : "VSS"}]
    }
    return "$instance [join [port_nodes $cell_name $nodes]] $cell_name"
}

# Write a SPEF net as SPICE elements
# The driver pin is node drive; a zero-ohm resistor joins its two nodes into one. Each load
# pin gets a capacitor where pins gives its femtofarads, else its cell, the other inputs
# held where the pin moves the output. Returns the text and the node of each load pin.
proc ::broscil::netlist::network_load {net {pins {}}} {
    set net_pins [dict get $net pins]
    set driver [lindex [dict keys $net_pins] 0]

    # Join the nodes of zero-ohm resistors
    set same [dict create]
    foreach resistor [dict get $net resistors] {
        lassign $resistor a b value
        if {$value == 0} {
            set root_a [root $same $a]
            set root_b [root $same $b]
            if {$root_a ne $root_b} {
                dict set same $root_b $root_a
            }
        }
    }

    # Name every node
    set nodes [dict keys $net_pins]
    foreach cap [dict get $net caps] {
        lappend nodes [lindex $cap 0]
    }
    foreach resistor [dict get $net resistors] {
        lappend nodes {*}[lrange $resistor 0 1]
    }
    set names [dict create [root $same $driver] drive]
    set count 0
    foreach node $nodes {
        set key [root $same $node]
        if {![dict exists $names $key]} {
            dict set names $key node_[incr count]
        }
    }

    # Write the resistors and capacitors
    set lines {}
    set index 0
    foreach resistor [dict get $net resistors] {
        lassign $resistor a b value
        if {$value > 0} {
            lappend lines "r[incr index] [dict get $names [root $same $a]] [dict get $names [root $same $b]] [format %.9g $value]"
        }
    }
    set index 0
    foreach cap [dict get $net caps] {
        lassign $cap node value
        if {$value > 0} {
            lappend lines "c[incr index] [dict get $names [root $same $node]] 0 [format %.9ge-15 $value]"
        }
    }

    # Load each pin
    set load_nodes [dict create]
    foreach pin [lrange [dict keys $net_pins] 1 end] {
        set node [dict get $names [root $same $pin]]
        dict set load_nodes $pin $node
        lassign [split $pin :] instance port
        if {[dict exists $pins $pin]} {
            lappend lines "cpin_$instance $node 0 [format %.9ge-15 [dict get $pins $pin]]"
            continue
        }
        set data [dict get $net_pins $pin]
        if {[dict exists $data cell]} {
            lappend lines [cell_line x_$instance [dict get $data cell] $port $node out_$instance]
        }
    }
    return [list [join $lines \n] $load_nodes]
}

# Find the node that stands for a node's joined set
proc ::broscil::netlist::root {same node} {
    while {[dict exists $same $node]} {
        set node [dict get $same $node]
    }
    return $node
}

# namespace ::broscil::netlist
