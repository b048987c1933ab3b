# Yosys maps a four-bit adder to each written Liberty

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $test_root build tests yosys]
file mkdir $folder
# List the committed Liberty and, after a characterisation, the built one
set libraries [concat \
    [lsort [glob -nocomplain -directory [file join $test_root liberty] *.lib]] \
    [lsort [glob -nocomplain -directory [file join $test_root build lib] *.lib]]]

# Read cells, pins and functions from a Liberty file
proc liberty_cells {library} {
    set cells [dict create]
    set cell ""
    set pin ""
    foreach line [split [::broscil::read_text $library] \n] {
        if {[regexp {^\s*cell \((\S+)\)} $line -> cell]} {
            dict set cells $cell [dict create inputs {} outputs {}]
        } elseif {$cell ne "" && [regexp {^\s*pin \((\S+)\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*direction : (input|output);} $line -> direction]} {
            dict with cells $cell {
                lappend ${direction}s $pin
            }
        } elseif {$pin ne "" && [regexp {^\s*function : "([^"]*)";} $line -> function]} {
            dict set cells $cell function $function
        }
    }
    return $cells
}

# Find the cell whose truth table is the gate's
proc gate_cell {cells width truth} {
    dict for {cell data} $cells {
        set inputs [dict get $data inputs]
        if {[llength $inputs] != $width || [llength [dict get $data outputs]] != 1} {
            continue
        }
        set table [lmap values [::broscil::input_states $inputs] {
            ::broscil::evaluate [dict get $data function] $inputs $values
        }]
        if {$table eq $truth} {
            return [list $cell {*}$inputs [lindex [dict get $data outputs] 0]]
        }
    }
    return ""
}

# Map the adder and list the cells used
# ABC refuses a Liberty of fewer than three cell classes ("Library with only 2 cell classes
# cannot be used"), so the adder is mapped to NAND and NOT by abc -g, and those gates to the
# Liberty's cells by a techmap written from the Liberty's own functions. The short script leaves out
# scorr, whose note on a combinational network Yosys prints as a warning; TMPDIR and TERM are
# set because abc hangs where TERM is unset or dumb and TMPDIR is long.
proc map_adder {library cells folder} {
    set name [file tail [file dirname $library]]_[file rootname [file tail $library]]
    set not [gate_cell $cells 1 {1 0}]
    set nand [gate_cell $cells 2 {1 1 1 0}]
    if {$not eq "" || $nand eq ""} {
        error "$library has no inverter or no two-input NAND"
    }
    lassign $not not_cell not_a not_y
    lassign $nand nand_cell nand_a nand_b nand_y
    set techmap [file join $folder $name.techmap.v]
    ::broscil::write_text $techmap [join [list \
        "// Gate map to $name, written by tests/yosys.test" \
        "module \\\$_NOT_ (input A, output Y);" \
        "    $not_cell _TECHMAP_REPLACE_ (.${not_a}(A), .${not_y}(Y));" \
        "endmodule" \
        "module \\\$_NAND_ (input A, input B, output Y);" \
        "    $nand_cell _TECHMAP_REPLACE_ (.${nand_a}(A), .${nand_b}(B), .${nand_y}(Y));" \
        "endmodule" ""] \n]
    set log [file join $folder $name.log]
    set script [join [list \
        "read_liberty -lib $library" \
        "read_verilog [file join $::test_root tests cases adder4.v]" \
        "synth -top adder4 -flatten -noabc" \
        "abc -g NAND -script +strash;dch,-f;map" \
        "techmap -map $techmap" \
        "opt_clean" \
        "hierarchy -check -top adder4" \
        "stat -liberty $library" \
        "check -assert"] "; "]
    set ::env(TMPDIR) /tmp
    set ::env(TERM) xterm
    if {[catch {exec yosys -p $script > $log 2>@1} message]} {
        error "yosys failed on $library: $message"
    }
    set text [::broscil::read_text $log]
    # Read the last statistics block, the mapped netlist's
    set block [lindex [regexp -all -inline {Printing statistics\.[^\n]*\n(?:(?!Printing statistics).)*} $text] end]
    set used {}
    foreach line [split $block \n] {
        if {[regexp {^\s+\d+\s+(?:[0-9.]+|-)\s+(\S+)\s*$} $line -> cell] && $cell ni {cells wires ports memories processes}} {
            lappend used $cell
        }
    }
    set warnings [regexp -all -line -nocase {warning|error} $text]
    return [list [lsort -unique $used] $warnings]
}

test yosys-1.0 {a written Liberty is committed} -body {
    expr {[llength $libraries] > 0}
} -result 1

foreach library $libraries {
    set name [file tail [file dirname $library]]_[file rootname [file tail $library]]
    set cells [liberty_cells $library]
    puts "yosys.test: mapping tests/cases/adder4.v to $name ([join [dict keys $cells] {, }])"
    lassign [map_adder $library $cells $folder] used warnings
    puts "yosys.test: cells used: [join $used {, }]"

    test yosys-1.1-$name "the adder maps to $name with no warning or error" -body {
        set warnings
    } -result 0

    test yosys-1.2-$name "the adder uses only the cells of $name" -body {
        set foreign {}
        foreach cell $used {
            if {![dict exists $cells $cell]} {
                lappend foreign $cell
            }
        }
        list [expr {[llength $used] > 0}] $foreign
    } -result {1 {}}
}

test yosys-2.1 {the gate finder picks the NAND by its truth table} -body {
    gate_cell [dict create nor [dict create inputs {A B} outputs Y function "!(A|B)"] \
        nand [dict create inputs {A B} outputs Y function "!(A&B)"]] 2 {1 1 1 0}
} -result {nand A B Y}

cleanupTests
