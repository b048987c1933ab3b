# Cells, templates and arcs

namespace eval ::broscil {
    namespace export define_template define_cell read_cells
    variable templates
    array set templates {}
    variable cells
    array set cells {}
    variable cell_order {}
}

# Define a table template
proc ::broscil::define_template {args} {
    variable templates
    lassign [parse_args define_template $args {-type -index_1 -index_2} {}] options positional
    if {[llength $positional] != 1} {
        fail "define_template: give one template name"
    }
    set name [lindex $positional 0]
    if {![dict exists $options -type] || [dict get $options -type] ne "delay"} {
        fail "define_template: $name needs -type delay (input slew by output load)"
    }
    foreach key {-index_1 -index_2} {
        if {![dict exists $options $key]} {
            fail "define_template: $name needs $key"
        }
        check_index define_template $key [dict get $options $key]
    }
    set templates($name) [dict create name $name \
        index_1 [dict get $options -index_1] index_2 [dict get $options -index_2]]
    return $name
}

# Return a template
proc ::broscil::template {name} {
    variable templates
    if {![info exists templates($name)]} {
        fail "unknown template $name; define it with define_template"
    }
    return $templates($name)
}

# Define a cell
# Functions use Liberty's operators: ! & * | + ^ and parentheses.
proc ::broscil::define_cell {args} {
    variable cells
    variable cell_order
    lassign [parse_args define_cell $args {-input -output -function -template} {}] options positional
    if {[llength $positional] != 1} {
        fail "define_cell: give one cell name"
    }
    set name [lindex $positional 0]
    foreach key {-input -output -function -template} {
        if {![dict exists $options $key]} {
            fail "define_cell: $name needs $key"
        }
    }
    set inputs [dict get $options -input]
    set outputs [dict get $options -output]
    set functions [dict get $options -function]
    template [dict get $options -template]
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            fail "define_cell: $name has no function for output $output"
        }
    }
    dict for {output function} $functions {
        if {$output ni $outputs} {
            fail "define_cell: $name has a function for $output, which is not an output"
        }
        function_expression $function $inputs
    }
    set cells($name) [dict create name $name inputs $inputs outputs $outputs \
        functions $functions template [dict get $options -template]]
    if {$name ni $cell_order} {
        lappend cell_order $name
    }
    return $name
}

# Return a cell
proc ::broscil::cell {name} {
    variable cells
    if {![info exists cells($name)]} {
        fail "unknown cell $name; define it with define_cell"
    }
    return $cells($name)
}

# Turn a Liberty function into a Tcl expression
proc ::broscil::function_expression {function inputs} {
    set text $function
    if {[regexp {'} $text]} {
        fail "function '$function': postfix ' is not supported; use !"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$name ni $inputs} {
            fail "function '$function' names $name, which is not an input ([join $inputs {, }])"
        }
    }
    set text [string map {& && * && | || + ||} $text]
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $text {$state(\1)} text
    if {![regexp {^[$A-Za-z0-9_()!&|^ ]*$} $text]} {
        fail "function '$function' has characters that are not Liberty operators"
    }
    return $text
}

# Evaluate a function on one input state
proc ::broscil::evaluate {function inputs values} {
    set expression [function_expression $function $inputs]
    array set state {}
    foreach input $inputs value $values {
        set state($input) $value
    }
    return [expr "!!($expression)"]
}

# List every input state
proc ::broscil::input_states {inputs} {
    set states {{}}
    foreach input $inputs {
        set grown {}
        foreach state $states {
            lappend grown [concat $state 0] [concat $state 1]
        }
        set states $grown
    }
    return $states
}

# Derive the arcs of one cell
# Each arc lists its sensitising side states with the sense of each; the sense is the
# output's direction when the related pin rises.
proc ::broscil::cell_arcs {name} {
    set cell [cell $name]
    set inputs [dict get $cell inputs]
    set arcs {}
    dict for {output function} [dict get $cell functions] {
        foreach related $inputs {
            set others [lsearch -all -inline -not -exact $inputs $related]
            set sides {}
            foreach values [input_states $others] {
                set low [concat [list $related 0] [side_pairs $others $values]]
                set high [concat [list $related 1] [side_pairs $others $values]]
                set out_low [evaluate $function {*}[pairs_to_lists $inputs $low]]
                set out_high [evaluate $function {*}[pairs_to_lists $inputs $high]]
                if {$out_low == $out_high} {
                    continue
                }
                set sense [expr {$out_high ? "positive" : "negative"}]
                lappend sides [dict create side [side_pairs $others $values] sense $sense]
            }
            if {[llength $sides] == 0} {
                fail "cell $name: output $output does not depend on $related"
            }
            set senses [lsort -unique [lmap side $sides {dict get $side sense}]]
            set timing_sense [expr {[llength $senses] == 2 ? "non_unate" : "[lindex $senses 0]_unate"}]
            lappend arcs [dict create output $output related $related sides $sides timing_sense $timing_sense]
        }
    }
    return $arcs
}

# Pair names with values
proc ::broscil::side_pairs {names values} {
    set pairs {}
    foreach name $names value $values {
        lappend pairs $name $value
    }
    return $pairs
}

# Order a pair list by the input list
proc ::broscil::pairs_to_lists {inputs pairs} {
    set values {}
    foreach input $inputs {
        lappend values [dict get $pairs $input]
    }
    return [list $inputs $values]
}

# Read the cell netlists
# Each netlist is Magic's C-only extraction that signoff writes, so Broscil characterises
# the very netlist that signoff simulates. Decks carry the netlist's text, so a later
# extraction can't change a job after its key was made.
proc ::broscil::read_cells {args} {
    variable cells
    variable cell_order
    variable root
    lassign [parse_args read_cells $args {-config} {}] options positional
    if {![dict exists $options -config]} {
        fail "read_cells: give -config, the signoff configuration"
    }
    set names [expr {[llength $positional] ? $positional : $cell_order}]
    foreach name $names {
        cell $name
        kit_cell $name
    }
    set config [dict get $options -config]
    if {![file readable [file join $root $config]]} {
        fail "read_cells: cannot read $config"
    }
    say "read_cells: signoff extract $config [join $names]"
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract $config {*}$names 2>@1} output]
    cd $here
    if {$status} {
        fail "read_cells: signoff extract failed:\n$output" CELLS
    }
    foreach name $names {
        set path [file join $root build extracted $name.spice]
        set text [read_text $path]
        if {![regexp -line -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
            fail "read_cells: $path has no subcircuit $name" CELLS
        }
        dict set cells($name) netlist $path
        dict set cells($name) netlist_text [string trim $text]
        dict set cells($name) ports [string trim $ports]
        foreach pin [concat [dict get $cells($name) inputs] [dict get $cells($name) outputs] VDD VSS] {
            if {$pin ni [dict get $cells($name) ports]} {
                fail "read_cells: $name netlist lacks port $pin (ports: $ports)" CELLS
            }
        }
    }
    return $names
}

# namespace ::broscil
