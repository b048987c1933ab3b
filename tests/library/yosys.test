# Yosys maps a four-bit adder to each written Liberty

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
package require json

set folder [file join $test_root build tests yosys]
file delete -force $folder
file mkdir $folder
set adder [file join $test_root tests cases adder4.v]

# List the committed Liberty files and those the last run wrote
set libraries [concat \
    [lsort [glob -nocomplain -directory [file join $test_root liberty] broscil_*.lib]] \
    [lsort [glob -nocomplain -directory [file join $test_root build lib] *.lib]]]

# Write the ABC script
# ABC's supergate mapper on the genlib that it derives from the Liberty, with none of the
# default script's sequential steps: scorr and dretime warn that the network is
# combinational. The default's mapper, &nf, crashes on a Liberty without a buffer, where
# Yosys says only "ABC failed with status B"; map prints ABC's own warning instead.
set abc_script [file join $folder map.abc]
::broscil::write_text $abc_script "strash; map\n"

# Give Yosys its own TMPDIR
# abc -liberty caches the SCL that it converts each Liberty to under TMPDIR, keyed by the
# Liberty's path and checked against its modification time, so a Liberty rewritten in
# place within a second would be read stale. TERM is set because abc was found to hang
# where TERM is unset or dumb.
set ::env(TMPDIR) [file join /tmp broscil-yosys-[pid]]
file delete -force $::env(TMPDIR)
file mkdir $::env(TMPDIR)
set ::env(TERM) xterm

# List the cells of a Liberty
proc liberty_cells {library} {
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^\s"()]+)"?\s*\)\s*\{} [::broscil::read_text $library]] {
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        error "$library holds no cell group"
    }
    return $cells
}

# Write a Liberty that keeps only some cells of another
# Cell groups are found by their braces at the library's top level; a cell asked for that
# is not there, or a group left open, is refused.
proc keep_cells {library cells path} {
    set kept {}
    set found {}
    set depth 0
    set skipping 0
    foreach line [split [::broscil::read_text $library] \n] {
        if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^\s"()]+)"?\s*\)\s*\{} $line -> cell]} {
            set skipping [expr {$cell ni $cells}]
            if {!$skipping} {
                lappend found $cell
            }
        }
        set opening [regexp -all {\{} $line]
        set closing [regexp -all {\}} $line]
        if {!$skipping} {
            lappend kept $line
        }
        incr depth [expr {$opening - $closing}]
        if {$depth <= 1} {
            set skipping 0
        }
    }
    if {$depth != 0} {
        error "$library: its braces do not close"
    }
    if {[lsort $found] ne [lsort $cells]} {
        error "$library holds [join $found {, }], not [join $cells {, }]"
    }
    ::broscil::write_text $path [join $kept \n]
    return $path
}

# Run Yosys and list its complaints
# A complaint is a line of the log that warns, errs or refuses; ABC's lines are in the log
# too, with its refusals of a library. A non-zero exit with no such line is a complaint.
proc run_yosys {script log} {
    set status [catch {exec yosys -p $script > $log 2>@1} message]
    if {![file exists $log]} {
        return [list "yosys wrote no log: $message"]
    }
    set complaints [regexp -all -inline -line -nocase \
        {^.*(?:warning|error|cannot|can't|not available|failed|abort).*$} [::broscil::read_text $log]]
    if {$status && [llength $complaints] == 0} {
        lappend complaints "yosys exited: $message"
    }
    return $complaints
}

# Map the adder to a Liberty through abc -liberty
# Returns the complaints; the mapped netlist is written as NAME.v.
proc map_adder {library name} {
    set netlist [file join $::folder $name.v]
    file delete $netlist
    set script [join [list \
        "read_liberty -lib $library" \
        "read_verilog $::adder" \
        "synth -top adder4 -flatten -noabc" \
        "abc -liberty $library -script $::abc_script" \
        "opt_clean" \
        "hierarchy -check -top adder4" \
        "check -assert" \
        "write_verilog -noattr -noexpr $netlist"] "; "]
    return [run_yosys $script [file join $::folder $name.log]]
}

# Count a netlist's cells by type, as Yosys reads it
# Yosys's own gates, written as instances by write_verilog -noexpr, count as types too.
proc netlist_cells {library netlist top name} {
    if {![file exists $netlist]} {
        error "$netlist is missing"
    }
    set stats [file join $::folder $name.json]
    file delete $stats
    set script [join [list \
        "read_liberty -lib $library" \
        "read_verilog $netlist" \
        "hierarchy -top $top" \
        "tee -q -o $stats stat -json"] "; "]
    set complaints [run_yosys $script [file join $::folder $name.log]]
    if {[llength $complaints]} {
        error "yosys could not count the cells of $netlist: [join $complaints {; }]"
    }
    return [dict get [json::json2dict [::broscil::read_text $stats]] design num_cells_by_type]
}

# List the cell types that a library does not hold
proc foreign_cells {used cells} {
    set foreign {}
    foreach cell [lsort [dict keys $used]] {
        if {$cell ni $cells} {
            lappend foreign $cell
        }
    }
    return $foreign
}

test yosys-1.0 {a written Liberty is committed} -body {
    expr {[llength [glob -nocomplain -directory [file join $test_root liberty] broscil_*.lib]] > 0}
} -result 1

# Map the adder to every library
foreach library $libraries {
    set name [file tail [file dirname $library]]_[file rootname [file tail $library]]
    set cells [liberty_cells $library]
    puts "yosys.test: mapping tests/cases/adder4.v to $name ([join $cells {, }])"
    set complaints [map_adder $library $name]
    foreach line $complaints {
        puts "yosys.test: $name: $line"
    }

    test yosys-1.1-$name "the adder maps to $name with no warning or error" -body {
        set complaints
    } -result {}

    test yosys-1.2-$name "the adder uses only the cells of $name" -body {
        set used [netlist_cells $library [file join $folder $name.v] adder4 $name.cells]
        puts "yosys.test: $name: cells used: [join [lmap {cell count} $used {list $count $cell}] {, }]"
        list [expr {[dict size $used] > 0}] [foreign_cells $used $cells]
    } -result {1 {}}
}

# Refuse libraries that ABC can't map to
# ABC needs three cell classes; two is one short.
set source [lindex $libraries 0]

test yosys-2.1 {a Liberty of two cells fails with ABC's message and no netlist} -body {
    set two [lrange [liberty_cells $source] 0 1]
    set too_few [keep_cells $source $two [file join $folder too_few.lib]]
    puts "yosys.test: mapping tests/cases/adder4.v to too_few.lib ([join $two {, }], from [file tail $source])"
    set complaints [map_adder $too_few too_few]
    foreach line $complaints {
        puts "yosys.test: too_few: $line"
    }
    list [expr {[lsearch -glob $complaints "*Library with only 2 cell classes cannot be used*"] >= 0}] \
        [file exists [file join $folder too_few.v]]
} -result {1 0}

test yosys-2.2 {a Liberty cut short in a cell fails} -body {
    set text [::broscil::read_text $source]
    set cut [string first "cell (" $text [expr {[string first "cell (" $text] + 1}]]
    ::broscil::write_text [file join $folder garbled.lib] [string range $text 0 [expr {$cut + 200}]]
    set complaints [map_adder [file join $folder garbled.lib] garbled]
    puts "yosys.test: garbled: [join $complaints {; }]"
    list [expr {[llength $complaints] > 0}] [file exists [file join $folder garbled.v]]
} -result {1 0}

test yosys-2.3 {a missing Liberty fails} -body {
    set complaints [map_adder [file join $folder missing.lib] missing]
    puts "yosys.test: missing: [join $complaints {; }]"
    list [expr {[llength $complaints] > 0}] [file exists [file join $folder missing.v]]
} -result {1 0}

test yosys-2.4 {a file with no cell group is not read as a Liberty} -body {
    liberty_cells $adder
} -returnCodes error -result "$adder holds no cell group"

test yosys-2.5 {a cell asked of a Liberty that it does not hold is refused} -body {
    keep_cells $source {sg13g2_inv_1 sg13g2_xor2_1} [file join $folder refused.lib]
} -returnCodes error -match glob -result "$source holds *, not sg13g2_inv_1, sg13g2_xor2_1"

# Check the cell-use check on netlists it must refuse
test yosys-3.1 {the cell-use check finds a kit cell from outside the library} -body {
    set used [netlist_cells $source [file join $test_root tests cases half_adder_foreign.v] half_adder foreign.cells]
    foreign_cells $used [liberty_cells $source]
} -result sg13g2_xor2_1

test yosys-3.2 {the cell-use check finds Yosys's own gates in an unmapped adder} -body {
    set script [join [list "read_verilog $adder" "synth -top adder4 -flatten -noabc" \
        "write_verilog -noattr -noexpr [file join $folder unmapped.v]"] "; "]
    set complaints [run_yosys $script [file join $folder unmapped.log]]
    set used [netlist_cells $source [file join $folder unmapped.v] adder4 unmapped.cells]
    list $complaints [foreign_cells $used [liberty_cells $source]]
} -result [list {} [list {\$_AND_} {\$_OR_} {\$_XOR_}]]

file delete -force $::env(TMPDIR)
cleanupTests
