# SPEF parasitics

namespace eval ::broscil {
    namespace export write_spef read_spef
}

# Hold the known units
# A net is a dict of name, pins, caps and resistors. Pins are an ordered dict, driver first, of
# {direction I|O|B cell CELL} for an instance pin INSTANCE:PIN or {direction I|O|B port 1} for a
# top-level port. Caps are {node femtofarads} to ground, resistors {node node ohms}; a node is a
# pin of the net or an internal node NET:K.
namespace eval ::broscil::spef {
    variable capacitance_units {FF 1.0 PF 1000.0}
    variable resistance_units {OHM 1.0 KOHM 1000.0}
    variable time_units {NS 1.0 PS 0.001}
    variable inductance_units {HENRY 1.0 MH 0.001 UH 1e-6}
    variable needed_keys {SPEF DESIGN DIVIDER DELIMITER T_UNIT C_UNIT R_UNIT}
}

# Write a SPEF file
proc ::broscil::write_spef {args} {
    lassign [parse_args write_spef $args {-design} {}] options positional
    if {[llength $positional] != 2} {
        fail "write_spef: give one file and one list of nets (write_spef FILE -design NAME NETS)"
    }
    if {![dict exists $options -design]} {
        fail "write_spef: -design is needed"
    }
    lassign $positional path nets
    write_text $path [spef::text [dict get $options -design] $nets]
    say "write_spef: $path, [llength $nets] [expr {[llength $nets] == 1 ? "net" : "nets"}]"
    return $path
}

# Read a SPEF file
# Returns {design NAME nets {NET net ...}} in fF and ohm.
proc ::broscil::read_spef {path} {
    return [spef::parse $path]
}

# Format a SPEF number
# Twelve significant digits keep any extracted figure well past its accuracy.
proc ::broscil::spef::number {value} {
    return [format %.12g $value]
}

# Tell whether a word is a plain name
# Only plain names are written or read, so no name needs a SPEF escape.
proc ::broscil::spef::is_name {word} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]
}

# Tell whether a word is an instance pin
proc ::broscil::spef::is_instance_pin {word} {
    set parts [split $word :]
    return [expr {[llength $parts] == 2 && [is_name [lindex $parts 0]] && [is_name [lindex $parts 1]]}]
}

# Tell whether a node is an internal node of a net
proc ::broscil::spef::is_internal {net_name node} {
    return [expr {[regexp {^(.*):([1-9][0-9]*)$} $node -> prefix] && $prefix eq $net_name}]
}

# Tell whether a pin drives its net
proc ::broscil::spef::drives {pin} {
    set direction [dict get $pin direction]
    if {[dict exists $pin port] && [dict get $pin port]} {
        return [expr {$direction in {I B}}]
    }
    return [expr {$direction in {O B}}]
}

# List the nodes that no resistor path joins to the driver
proc ::broscil::spef::unconnected {net} {
    set name [dict get $net name]
    set nodes [dict keys [dict get $net pins]]
    foreach cap [dict get $net caps] {
        lappend nodes [lindex $cap 0]
    }
    set neighbours [dict create]
    foreach resistor [dict get $net resistors] {
        lassign $resistor node_a node_b
        lappend nodes $node_a $node_b
        dict lappend neighbours $node_a $node_b
        dict lappend neighbours $node_b $node_a
    }

    # Walk the resistor graph from the driver
    set driver [lindex [dict keys [dict get $net pins]] 0]
    set reached [dict create $driver 1]
    set queue [list $driver]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach other [dict get $neighbours $node] {
            if {![dict exists $reached $other]} {
                dict set reached $other 1
                lappend queue $other
            }
        }
    }
    return [lsort -unique [lmap node $nodes {
        if {[dict exists $reached $node]} continue
        set node
    }]]
}

# Check a net before writing it
proc ::broscil::spef::check_net {net} {
    foreach key {name pins caps resistors} {
        if {![dict exists $net $key]} {
            ::broscil::fail "write_spef: a net has no $key" SPEF
        }
    }
    set name [dict get $net name]
    if {![is_name $name]} {
        ::broscil::fail "write_spef: net name '$name' is not a plain name" SPEF
    }
    set pins [dict get $net pins]
    if {[catch {dict size $pins}]} {
        ::broscil::fail "write_spef: net $name pins are not a dict of pin and data" SPEF
    }
    if {[dict size $pins] == 0} {
        ::broscil::fail "write_spef: net $name has no pins" SPEF
    }

    # Check each pin
    dict for {pin data} $pins {
        if {![dict exists $data direction] || [dict get $data direction] ni {I O B}} {
            ::broscil::fail "write_spef: net $name pin $pin needs a direction of I, O or B" SPEF
        }
        if {[dict exists $data port] && [string is true -strict [dict get $data port]]} {
            if {![is_name $pin]} {
                ::broscil::fail "write_spef: net $name port '$pin' is not a plain name" SPEF
            }
        } elseif {![is_instance_pin $pin]} {
            ::broscil::fail "write_spef: net $name pin '$pin' is not INSTANCE:PIN" SPEF
        } elseif {[dict exists $data cell] && ![is_name [dict get $data cell]]} {
            ::broscil::fail "write_spef: net $name pin $pin cell '[dict get $data cell]' is not a plain name" SPEF
        }
    }
    set driver [lindex [dict keys $pins] 0]
    if {![drives [port_flag [dict get $pins $driver]]]} {
        ::broscil::fail "write_spef: net $name first pin $driver does not drive (an instance output or an input port comes first)" SPEF
    }

    # Check caps and resistors
    foreach cap [dict get $net caps] {
        if {[llength $cap] != 2} {
            ::broscil::fail "write_spef: net $name cap '$cap' is not {node femtofarads}" SPEF
        }
        lassign $cap node value
        check_node write_spef $name $pins $node
        check_value write_spef "net $name cap on $node" capacitance $value
    }
    foreach resistor [dict get $net resistors] {
        if {[llength $resistor] != 3} {
            ::broscil::fail "write_spef: net $name resistor '$resistor' is not {node node ohms}" SPEF
        }
        lassign $resistor node_a node_b value
        check_node write_spef $name $pins $node_a
        check_node write_spef $name $pins $node_b
        check_value write_spef "net $name resistor $node_a $node_b" resistance $value
    }

    # Check that every node reaches the driver
    set loose [unconnected $net]
    if {[llength $loose]} {
        ::broscil::fail "write_spef: net $name has nodes that no resistor joins to the driver $driver: [join $loose {, }]" SPEF
    }
}

# Normalise a pin's port key to 0 or 1
proc ::broscil::spef::port_flag {data} {
    dict set data port [expr {[dict exists $data port] && [string is true -strict [dict get $data port]]}]
    return $data
}

# Check that a node belongs to a net
proc ::broscil::spef::check_node {where net_name pins node} {
    if {![dict exists $pins $node] && ![is_internal $net_name $node]} {
        ::broscil::fail "$where: unknown node $node: not a pin of net $net_name and not $net_name:K" SPEF
    }
}

# Check a resistance or capacitance
proc ::broscil::spef::check_value {where what quantity value} {
    if {![::broscil::is_number $value]} {
        ::broscil::fail "$where: $what has $quantity '$value', not a finite number" SPEF
    }
    if {$value < 0} {
        ::broscil::fail "$where: $what has a negative $quantity $value" SPEF
    }
}

# Write the SPEF text
proc ::broscil::spef::text {design nets} {
    if {![is_name $design]} {
        ::broscil::fail "write_spef: design name '$design' is not a plain name" SPEF
    }
    set seen [dict create]
    foreach net $nets {
        check_net $net
        if {[dict exists $seen [dict get $net name]]} {
            ::broscil::fail "write_spef: net [dict get $net name] is given twice" SPEF
        }
        dict set seen [dict get $net name] 1
    }

    # Write the header and each net
    set blocks [lmap net $nets {detailed_net $net}]
    return "[header $design write_spef]\n\n[join $blocks \n\n]\n"
}

# Write the SPEF header
# The date is fixed text, so the same nets give the same file.
proc ::broscil::spef::header {design program} {
    return [join [list \
        "*SPEF \"IEEE 1481-1998\"" \
        "*DESIGN \"$design\"" \
        "*DATE \"none\"" \
        "*VENDOR \"Broscil\"" \
        "*PROGRAM \"Broscil $program\"" \
        "*VERSION \"$::broscil::version\"" \
        "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"" \
        "*DIVIDER /" \
        "*DELIMITER :" \
        "*BUS_DELIMITER \[ \]" \
        "*T_UNIT 1 NS" \
        "*C_UNIT 1 FF" \
        "*R_UNIT 1 OHM" \
        "*L_UNIT 1 HENRY"] \n]
}

# Write one detailed net
proc ::broscil::spef::detailed_net {net} {
    set name [dict get $net name]
    set total 0.0
    foreach cap [dict get $net caps] {
        set total [expr {$total + [lindex $cap 1]}]
    }
    set lines [list "*D_NET $name [number $total]" "*CONN"]
    dict for {pin data} [dict get $net pins] {
        set data [port_flag $data]
        if {[dict get $data port]} {
            lappend lines "*P $pin [dict get $data direction]"
        } elseif {[dict exists $data cell]} {
            lappend lines "*I $pin [dict get $data direction] *D [dict get $data cell]"
        } else {
            lappend lines "*I $pin [dict get $data direction]"
        }
    }
    if {[llength [dict get $net caps]]} {
        lappend lines "*CAP"
        set index 0
        foreach cap [dict get $net caps] {
            lassign $cap node value
            lappend lines "[incr index] $node [number $value]"
        }
    }
    if {[llength [dict get $net resistors]]} {
        lappend lines "*RES"
        set index 0
        foreach resistor [dict get $net resistors] {
            lassign $resistor node_a node_b value
            lappend lines "[incr index] $node_a $node_b [number $value]"
        }
    }
    lappend lines "*END"
    return [join $lines \n]
}

# Read a unit line
proc ::broscil::spef::unit {where key scale name known} {
    if {![::broscil::is_number $scale] || $scale <= 0} {
        ::broscil::fail "$where: *$key scale '$scale' is not a positive number" SPEF
    }
    set name [string toupper $name]
    if {![dict exists $known $name]} {
        ::broscil::fail "$where: *$key unit $name is not known (known: [join [dict keys $known] {, }])" SPEF
    }
    return [expr {$scale * [dict get $known $name]}]
}

# Parse a SPEF file
# The reader takes one statement a line, as write_spef and the usual extractors write it.
proc ::broscil::spef::parse {path} {
    set header [dict create]
    set nets [dict create]
    set net {}
    set section header
    set number 0
    set text [::broscil::read_text $path]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"

        # Drop comments and blank lines
        regsub {\s*//.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # Read a header line
        if {$section eq "header" && [regexp {^\*(SPEF|DESIGN|DATE|VENDOR|PROGRAM|VERSION|DESIGN_FLOW|DIVIDER|DELIMITER|BUS_DELIMITER|[TCRL]_UNIT)(?:\s+(.*))?$} $line -> key value]} {
            set header [header_line $where $header $key $value]
            continue
        }

        # Refuse name maps and sections this reader does not take
        refuse_unsupported $where $line

        # Start a net
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> name total]} {
            set net [start_net $where $header $nets $section $net $name $total $number]
            set section dnet
            continue
        }
        if {$section eq "header"} {
            ::broscil::fail "$where: unparsed line in the header: $line" SPEF
        }
        if {$section eq "between"} {
            ::broscil::fail "$where: unparsed line outside a *D_NET: $line" SPEF
        }
        set name [dict get $net name]

        # Open the sections of a net in order
        if {$line in {*CONN *CAP *RES *END}} {
            set section [open_section $where $line $section $net]
            if {$line eq "*END"} {
                dict set nets $name [finish_net $where $net]
            }
            continue
        }

        # Read a line of the open section
        # The steps return the pin, cap or resistor, not the net, so no line copies the net's lists.
        switch -- $section {
            dnet {
                ::broscil::fail "$where: *D_NET $name has no *CONN" SPEF
            }
            conn {
                lassign [pin_line $where $name [dict get $net pins] $line] pin data
                dict set net pins $pin $data
            }
            cap {
                dict lappend net caps [cap_line $where $name [dict get $net pins] [dict get $header C_UNIT] $line]
            }
            res {
                dict lappend net resistors [resistor_line $where $name [dict get $net pins] [dict get $header R_UNIT] $line]
            }
        }
    }

    # Check the end of the file
    check_end "$path line $number" $section $net
    return [dict create design [dict get $header DESIGN] nets $nets]
}

# Read a header line
# Returns the header with the key's checked value; a unit reads as its scale in ns, fF, ohm or henry.
proc ::broscil::spef::header_line {where header key value} {
    variable capacitance_units
    variable resistance_units
    variable time_units
    variable inductance_units
    if {[dict exists $header $key]} {
        ::broscil::fail "$where: *$key is given twice" SPEF
    }
    set value [string trim $value]
    switch -- $key {
        SPEF {
            if {![regexp {^"IEEE 1481-[^"]*"$} $value]} {
                ::broscil::fail "$where: *SPEF $value is not an IEEE 1481 version" SPEF
            }
        }
        DESIGN {
            if {![regexp {^"([^"]*)"$} $value -> value] || ![is_name $value]} {
                ::broscil::fail "$where: *DESIGN needs a quoted plain name" SPEF
            }
        }
        DIVIDER - DELIMITER {
            set expected [dict get {DIVIDER / DELIMITER :} $key]
            if {$value ne $expected} {
                ::broscil::fail "$where: *$key '$value' is not supported (only $expected)" SPEF
            }
        }
        BUS_DELIMITER {
            if {![regexp {^\S(\s+\S)?$} $value]} {
                ::broscil::fail "$where: *BUS_DELIMITER '$value' is not one or two characters" SPEF
            }
        }
        T_UNIT - C_UNIT - R_UNIT - L_UNIT {
            if {![regexp {^(\S+)\s+(\S+)$} $value -> scale name]} {
                ::broscil::fail "$where: *$key needs a scale and a unit" SPEF
            }
            set known [dict get [list T_UNIT $time_units C_UNIT $capacitance_units \
                R_UNIT $resistance_units L_UNIT $inductance_units] $key]
            set value [unit $where $key $scale $name $known]
        }
        default {
            if {![regexp {^("[^"]*"\s*)+$} $value]} {
                ::broscil::fail "$where: *$key needs a quoted text" SPEF
            }
        }
    }
    dict set header $key $value
    return $header
}

# Refuse a name map or a section this reader does not take
proc ::broscil::spef::refuse_unsupported {where line} {
    if {[regexp {^\*(NAME_MAP|PORTS|POWER_NETS|GROUND_NETS|DEFINE|PDEFINE|R_NET|D_PNET|R_PNET)\M} $line -> key]} {
        if {$key eq "NAME_MAP"} {
            ::broscil::fail "$where: *NAME_MAP is not supported; write the SPEF with plain names and no name map" SPEF
        }
        ::broscil::fail "$where: *$key is not supported" SPEF
    }
}

# Start a net at its *D_NET line
# Returns the new net, its total in fF; the net open before it, if any, must have ended.
proc ::broscil::spef::start_net {where header nets section net name total number} {
    variable needed_keys
    if {$section eq "header"} {
        foreach key $needed_keys {
            if {![dict exists $header $key]} {
                ::broscil::fail "$where: the header has no *$key" SPEF
            }
        }
    } elseif {$section ne "between"} {
        ::broscil::fail "$where: *D_NET $name begins before the *END of *D_NET [dict get $net name]" SPEF
    }
    if {![is_name $name]} {
        ::broscil::fail "$where: net name '$name' is not a plain name" SPEF
    }
    if {[dict exists $nets $name]} {
        ::broscil::fail "$where: *D_NET $name is given twice" SPEF
    }
    check_value $where "*D_NET $name" "total capacitance" $total
    return [dict create name $name pins {} caps {} resistors {} \
        total [expr {$total * [dict get $header C_UNIT]}] line $number]
}

# Open a section of a net
# Returns the section now open: conn, cap or res, or between after *END.
proc ::broscil::spef::open_section {where line section net} {
    set name [dict get $net name]
    if {$section eq "dnet" && $line ne "*CONN"} {
        ::broscil::fail "$where: *D_NET $name has no *CONN" SPEF
    }
    set allowed [dict get {*CONN {dnet} *CAP {conn} *RES {conn cap} *END {conn cap res}} $line]
    if {$section ni $allowed} {
        ::broscil::fail "$where: $line out of order in *D_NET $name" SPEF
    }
    if {$line ne "*CONN" && [dict size [dict get $net pins]] == 0} {
        ::broscil::fail "$where: *CONN of *D_NET $name lists no pin" SPEF
    }
    if {$line eq "*END"} {
        return between
    }
    return [string tolower [string range $line 1 end]]
}

# Read a *CONN line
# Returns the pin and its data: {direction D ?cell CELL?} or {direction D port 1}.
proc ::broscil::spef::pin_line {where name pins line} {
    if {[regexp {^\*I\s+(\S+)\s+([IOB])(?:\s+\*D\s+(\S+))?$} $line -> pin direction cell]} {
        if {![is_instance_pin $pin]} {
            ::broscil::fail "$where: pin '$pin' is not INSTANCE:PIN with plain names" SPEF
        }
        set data [dict create direction $direction]
        if {$cell ne ""} {
            if {![is_name $cell]} {
                ::broscil::fail "$where: cell '$cell' is not a plain name" SPEF
            }
            dict set data cell $cell
        }
    } elseif {[regexp {^\*P\s+(\S+)\s+([IOB])$} $line -> pin direction]} {
        if {![is_name $pin]} {
            ::broscil::fail "$where: port '$pin' is not a plain name" SPEF
        }
        set data [dict create direction $direction port 1]
    } else {
        ::broscil::fail "$where: unparsed line in *CONN of *D_NET $name: $line" SPEF
    }
    if {[dict exists $pins $pin]} {
        ::broscil::fail "$where: pin $pin is listed twice in *CONN of *D_NET $name" SPEF
    }
    return [list $pin $data]
}

# Read a *CAP line
# Returns the cap {node femtofarads}, the value times the C_UNIT scale.
proc ::broscil::spef::cap_line {where name pins scale line} {
    if {[regexp {^\d+\s+\S+\s+\S+\s+\S+$} $line]} {
        ::broscil::fail "$where: coupling capacitance is not supported (*D_NET $name): $line" SPEF
    }
    if {![regexp {^[1-9][0-9]*\s+(\S+)\s+(\S+)$} $line -> node value]} {
        ::broscil::fail "$where: unparsed line in *CAP of *D_NET $name: $line" SPEF
    }
    check_node $where $name $pins $node
    check_value $where "cap on $node" capacitance $value
    return [list $node [expr {$value * $scale}]]
}

# Read a *RES line
# Returns the resistor {node node ohms}, the value times the R_UNIT scale.
proc ::broscil::spef::resistor_line {where name pins scale line} {
    if {![regexp {^[1-9][0-9]*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> node_a node_b value]} {
        ::broscil::fail "$where: unparsed line in *RES of *D_NET $name: $line" SPEF
    }
    check_node $where $name $pins $node_a
    check_node $where $name $pins $node_b
    check_value $where "resistor $node_a $node_b" resistance $value
    return [list $node_a $node_b [expr {$value * $scale}]]
}

# Check the end of the file
# The file must hold a net and end on the *END of its last net.
proc ::broscil::spef::check_end {where section net} {
    if {$section eq "header"} {
        ::broscil::fail "$where: no *D_NET in the file" SPEF
    }
    if {$section ne "between"} {
        ::broscil::fail "$where: *D_NET [dict get $net name] has no *END" SPEF
    }
}

# Check a read net at its *END
# The driver is the first pin that drives; it is moved first, as the writer takes it.
proc ::broscil::spef::finish_net {where net} {
    set name [dict get $net name]
    set pins [dict get $net pins]
    set driver ""
    dict for {pin data} $pins {
        if {[drives [port_flag $data]]} {
            set driver $pin
            break
        }
    }
    if {$driver eq ""} {
        ::broscil::fail "$where: *D_NET $name has no driver in *CONN (an instance output or an input port)" SPEF
    }
    dict set net pins [dict merge [dict create $driver [dict get $pins $driver]] $pins]

    # Compare the total with the sum of the caps
    set sum 0.0
    foreach cap [dict get $net caps] {
        set sum [expr {$sum + [lindex $cap 1]}]
    }
    set total [dict get $net total]
    if {abs($total - $sum) > 0.001 * max(abs($total), abs($sum))} {
        ::broscil::fail "$where: *D_NET $name total [number $total] fF differs from the sum of its *CAP, [number $sum] fF, by more than 0.1 %" SPEF
    }

    # Check that every node reaches the driver
    set loose [unconnected $net]
    if {[llength $loose]} {
        ::broscil::fail "$where: *D_NET $name has nodes that no resistor joins to the driver $driver: [join $loose {, }]" SPEF
    }
    return [dict remove $net total line]
}

# Write a Verilog netlist of one driver, one net and one load
# Ports in and out carry the driver's input and the load's output. The net name is escaped,
# since a name such as wire is a Verilog keyword; OpenSTA names the net without the escape.
proc ::broscil::spef::verilog {args} {
    lassign [::broscil::parse_args spef::verilog $args {-design -driver -load -net} {}] options positional
    if {[llength $positional] != 1} {
        ::broscil::fail "spef::verilog: give one file" SPEF
    }
    if {![dict exists $options -design]} {
        ::broscil::fail "spef::verilog: -design is needed" SPEF
    }
    set design [dict get $options -design]
    set net [expr {[dict exists $options -net] ? [dict get $options -net] : "wire"}]
    foreach name [list $design $net] {
        if {![is_name $name]} {
            ::broscil::fail "spef::verilog: '$name' is not a plain name" SPEF
        }
    }
    check_cells spef::verilog $options
    lassign [dict get $options -driver] driver_cell driver_in driver_out
    lassign [dict get $options -load] load_cell load_in load_out
    set path [lindex $positional 0]
    ::broscil::write_text $path [join [list \
        "// $design: one driver, net $net and one load, written by Broscil" \
        "module $design (in, out);" \
        "  input in;" \
        "  output out;" \
        "  wire \\$net ;" \
        "  $driver_cell u_drive (.$driver_in\(in), .$driver_out\(\\$net ));" \
        "  $load_cell u_load (.$load_in\(\\$net ), .$load_out\(out));" \
        "endmodule" ""] \n]
    return $path
}

# Check the -driver and -load cells
proc ::broscil::spef::check_cells {command options} {
    foreach key {-driver -load} {
        if {![dict exists $options $key]} {
            ::broscil::fail "$command: $key is needed" SPEF
        }
        set cell [dict get $options $key]
        if {[llength $cell] != 3 || [llength [lmap word $cell {if {[is_name $word]} {set word} else continue}]] != 3} {
            ::broscil::fail "$command: $key needs {CELL INPUT OUTPUT}, not '$cell'" SPEF
        }
    }
}

# List the port nets of the Verilog netlist
# OpenSTA counts a driver without parasitics as unannotated, and one whose loads no resistor
# reaches as partially annotated, so each port net gets a zero-ohm resistor to its pin.
proc ::broscil::spef::port_nets {args} {
    lassign [::broscil::parse_args spef::port_nets $args {-driver -load} {}] options positional
    if {[llength $positional]} {
        ::broscil::fail "spef::port_nets: takes no file or net, only -driver and -load" SPEF
    }
    check_cells spef::port_nets $options
    lassign [dict get $options -driver] driver_cell driver_in
    lassign [dict get $options -load] load_cell load_in load_out
    return [list \
        [dict create name in \
            pins [dict create in {direction I port 1} u_drive:$driver_in [dict create direction I cell $driver_cell]] \
            caps {} resistors [list [list in u_drive:$driver_in 0]]] \
        [dict create name out \
            pins [dict create u_load:$load_out [dict create direction O cell $load_cell] out {direction O port 1}] \
            caps {} resistors [list [list u_load:$load_out out 0]]]]
}

# Read a SPEF into OpenSTA and check the read is clean
# Fails unless sta exits 0, its log has no warning or error, every driver is annotated and a
# path is reported. Returns the log, the annotation counts and the path's arrival in ns.
proc ::broscil::spef::sta_check {liberty verilog spef design folder} {
    if {[auto_execok sta] eq ""} {
        ::broscil::fail "spef::sta_check: sta (OpenSTA) is not on PATH" SPEF
    }
    foreach file [list $liberty $verilog $spef] {
        if {![file readable $file]} {
            ::broscil::fail "spef::sta_check: cannot read $file" SPEF
        }
    }
    set template [file join $::broscil::root sta read_spef.tcl]
    if {![file readable $template]} {
        ::broscil::fail "spef::sta_check: cannot read the OpenSTA script $template" SPEF
    }

    # Find a reduced SPEF's companion file
    # A SPEF with an *R_NET is reduced, and OpenSTA must read its companion file with it.
    set falling ""
    if {[regexp -line {^\*R_NET\s} [::broscil::read_text $spef]]} {
        set falling [file normalize [::broscil::falling_file $spef]]
        if {![file readable $falling]} {
            ::broscil::fail "spef::sta_check: the reduced SPEF $spef has no companion file $falling" SPEF
        }
    }

    # Write the run script
    file mkdir $folder
    set script [file join [file normalize $folder] read_spef.tcl]
    set log [file join [file normalize $folder] read_spef.log]
    ::broscil::write_text $script [join [list \
        "# OpenSTA read check of $spef" \
        "set liberty_file [list [file normalize $liberty]]" \
        "set verilog_file [list [file normalize $verilog]]" \
        "set spef_file [list [file normalize $spef]]" \
        "set falling_file [list $falling]" \
        "set design_name [list $design]" \
        "source [list $template]" ""] \n]

    # Run OpenSTA
    ::broscil::say "spef::sta_check: sta on [file tail $spef], log $log"
    set status [catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]
    set text [expr {[file readable $log] ? [::broscil::read_text $log] : ""}]
    if {$status} {
        set last [lindex [split [string trim $text] \n] end]
        ::broscil::fail "spef::sta_check: sta failed on $spef ($message), last line: $last; see $log" SPEF
    }

    # Check the log
    set flagged [lsearch -all -inline -regexp [split $text \n] {(?i)warning|error}]
    if {[llength $flagged]} {
        ::broscil::fail "spef::sta_check: sta's log of $spef has [llength $flagged] warning or error lines, the first: [lindex $flagged 0]" SPEF
    }
    if {![regexp {Found (\d+) unannotated drivers\.} $text -> unannotated]
            || ![regexp {Found (\d+) partially unannotated drivers\.} $text -> partial]} {
        ::broscil::fail "spef::sta_check: no annotation counts in $log" SPEF
    }
    if {$unannotated || $partial} {
        ::broscil::fail "spef::sta_check: $spef leaves $unannotated drivers unannotated and $partial partially annotated; see $log" SPEF
    }
    if {![regexp {\s(-?[0-9.]+)\s+data arrival time} $text -> arrival]} {
        ::broscil::fail "spef::sta_check: no path in $log" SPEF
    }
    return [dict create log $log unannotated $unannotated partial $partial arrival $arrival]
}

# Name a reduced SPEF's companion file
proc ::broscil::falling_file {path} {
    return [file rootname $path].falling.tcl
}

# namespace ::broscil::spef
