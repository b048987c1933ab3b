# Shuttle ranges: every load and slew of the rings inside each cell's tables

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Build a small made-up corner
# Two cells, the enable NAND and an inverter, on two structures; every value differs.
set grids [dict create \
    {typ_1p20V_25C sg13g2_inv_1 Y A} {index_1 {0.005 0.1 2.0} index_2 {0.002 0.1 0.5}} \
    {typ_1p20V_25C sg13g2_nand2_2 Y A} {index_1 {0.005 0.2 3.0} index_2 {0.002 0.2 0.6}} \
    {typ_1p20V_25C sg13g2_nand2_2 Y B} {index_1 {0.005 0.2 3.0} index_2 {0.002 0.2 0.6}}]
set pins [dict create \
    sg13g2_inv_1 {A {rise 0.0024 fall 0.0026}} \
    sg13g2_nand2_2 {A {rise 0.0046 fall 0.0049} B {rise 0.0045 fall 0.0047}}]
set ranges [dict create corner typ_1p20V_25C \
    wires {s00 0.0 s10 0.45} \
    far_ends {{s10 sg13g2_inv_1 A {} sg13g2_inv_1 1.9} {s10 sg13g2_inv_1 A {} sg13g2_nand2_2 2.9} {s00 sg13g2_nand2_2 A {B 1} sg13g2_inv_1 0.006}} \
    cells {sg13g2_inv_1 {loads {0.002 0.5} slews {0.005 2.0}} sg13g2_nand2_2 {loads {0.002 0.6} slews {0.005 3.0}}}]
puts "ranges.test: a made-up corner of two cells on two structures"

test ranges-1.1 {every load and slew of the made-up corner lies inside} -body {
    ::broscil::check_ranges $ranges $grids $pins
} -result {}

test ranges-1.2 {a wire just past the inverter's last load fails} -body {
    # 0.4975 pF of wire and the NAND's 4.9 fF input come to 0.5024 pF, past 0.5 pF.
    set wider [dict replace $ranges wires {s00 0.0 s10 0.4975}]
    llength [::broscil::check_ranges $wider $grids $pins]
} -result 1

test ranges-1.3 {the same wire just inside passes} -body {
    set wider [dict replace $ranges wires {s00 0.0 s10 0.4950}]
    ::broscil::check_ranges $wider $grids $pins
} -result {}

test ranges-1.4 {a slew just past the NAND's last index fails on both its arcs} -body {
    set slower [dict replace $ranges far_ends {{s10 sg13g2_inv_1 A {} sg13g2_nand2_2 3.001}}]
    llength [::broscil::check_ranges $slower $grids $pins]
} -result 2

test ranges-1.5 {a slew below the first index fails} -body {
    set faster [dict replace $ranges far_ends {{s00 sg13g2_nand2_2 A {B 1} sg13g2_inv_1 0.0049}}]
    string match "*0.0049 ns, outside 0.005 to 2.0 ns" [lindex [::broscil::check_ranges $faster $grids $pins] 0]
} -result 1

test ranges-1.6 {the smallest input on structure 0 below the first load fails on every grid it loads} -body {
    # The inverter's input loads the inverter and, as every cell's does, the NAND's two arcs.
    set light [dict replace $pins sg13g2_inv_1 {A {rise 0.0019 fall 0.0026}}]
    llength [::broscil::check_ranges $ranges $grids $light]
} -result 3

test ranges-1.7 {a cell with a range and no grid fails} -body {
    ::broscil::check_ranges $ranges [dict remove $grids {typ_1p20V_25C sg13g2_inv_1 Y A}] $pins
} -result {{sg13g2_inv_1 has a range at typ_1p20V_25C but no grid}}

test ranges-1.8 {a heavy input misses the smaller table and fits the larger} -body {
    # An inverter input of 0.11 pF on 0.45 pF of wire is 0.56 pF: past the inverter's last
    # load of 0.5 pF, inside the NAND's 0.6 pF.
    set heavy [dict replace $pins sg13g2_inv_1 {A {rise 0.0024 fall 0.11}}]
    lmap miss [::broscil::check_ranges $ranges $grids $heavy] {lindex [split $miss :] 0}
} -result {typ_1p20V_25C/sg13g2_inv_1/Y/A}

# Turn chains into ranges
set wires [dict create s00 {capacitance 0.0} s10 {capacitance 0.45} s11 {capacitance 0.3}]
set chain_pins [dict create sg13g2_inv_1 {A {rise 0.0024 fall 0.0026}} sg13g2_nand2_2 {A {rise 0.0046 fall 0.0049}}]

test ranges-2.1 {the largest far-end slew into a cell sets its axis, in either order} -body {
    set first [::broscil::ranges::from_chains {sg13g2_inv_1 sg13g2_nand2_2} $wires $chain_pins \
        {{s10 sg13g2_inv_1 A {} sg13g2_inv_1 1.5} {s11 sg13g2_inv_1 A {} sg13g2_inv_1 2.5} {s10 sg13g2_inv_1 A {} sg13g2_nand2_2 1.0}}]
    set second [::broscil::ranges::from_chains {sg13g2_inv_1 sg13g2_nand2_2} $wires $chain_pins \
        {{s11 sg13g2_inv_1 A {} sg13g2_inv_1 2.5} {s10 sg13g2_inv_1 A {} sg13g2_inv_1 1.5} {s10 sg13g2_inv_1 A {} sg13g2_nand2_2 1.0}}]
    list [dict get $first sg13g2_inv_1 slews] [dict get $second sg13g2_inv_1 slews] [dict get $first sg13g2_nand2_2 slews]
} -result {{0.005 3} {0.005 3} {0.005 1.2}}

test ranges-2.2 {loads run from the smallest input to the largest wire and input driven} -body {
    set found [::broscil::ranges::from_chains {sg13g2_inv_1 sg13g2_nand2_2} $wires $chain_pins \
        {{s10 sg13g2_inv_1 A {} sg13g2_inv_1 1.5} {s10 sg13g2_inv_1 A {} sg13g2_nand2_2 1.0}}]
    list [dict get $found sg13g2_inv_1 loads] [dict get $found sg13g2_nand2_2 loads]
} -result {{0.0024 0.4549} {0.0024 0.4549}}

test ranges-2.3 {a far-end slew below 5 ps fails} -body {
    ::broscil::ranges::from_chains {sg13g2_inv_1 sg13g2_nand2_2} $wires $chain_pins \
        {{s00 sg13g2_inv_1 A {} sg13g2_inv_1 0.0049} {s10 sg13g2_inv_1 A {} sg13g2_nand2_2 1.0}}
} -returnCodes error -match glob -result {*below the smallest index 0.005 ns*}

test ranges-2.4 {a cell no chain feeds fails} -body {
    ::broscil::ranges::from_chains {sg13g2_inv_1 sg13g2_nand2_2} $wires $chain_pins \
        {{s10 sg13g2_inv_1 A {} sg13g2_inv_1 1.5}}
} -returnCodes error -match glob -result {*no chain feeds sg13g2_nand2_2*}

test ranges-2.5 {a falling far-end slew larger than the rising one is kept} -body {
    set values {}
    foreach position {0 1 2 3 4} {
        lappend values far_${position}_rise_lower 1.0e-9 far_${position}_rise_upper 1.1e-9 \
            far_${position}_fall_lower 2.3e-9 far_${position}_fall_upper 2.0e-9
    }
    lmap slew [::broscil::ranges::far_end_slews $values test] {format %.3f $slew}
} -result {0.300 0.300 0.300 0.300 0.300}

test ranges-2.5b {a rising far-end slew larger than the falling one is kept} -body {
    set values {}
    foreach position {0 1 2 3 4} {
        lappend values far_${position}_rise_lower 1.0e-9 far_${position}_rise_upper 1.5e-9 \
            far_${position}_fall_lower 2.3e-9 far_${position}_fall_upper 2.0e-9
    }
    lmap slew [::broscil::ranges::far_end_slews $values test] {format %.3f $slew}
} -result {0.500 0.500 0.500 0.500 0.500}

test ranges-2.6 {a chain missing a crossing fails} -body {
    ::broscil::ranges::far_end_slews {far_0_rise_lower 1e-9} test
} -returnCodes error -match glob -result {*no number for far_0_rise_upper*}

test ranges-2.7 {an edge that crosses 80 % before 20 % fails} -body {
    set values {}
    foreach position {0 1 2 3 4} {
        lappend values far_${position}_rise_lower 1.2e-9 far_${position}_rise_upper 1.1e-9 \
            far_${position}_fall_lower 2.3e-9 far_${position}_fall_upper 2.0e-9
    }
    ::broscil::ranges::far_end_slews $values test
} -returnCodes error -match glob -result {*rise slew of*}

test ranges-2.8 {a starting grid spans its range at two points a decade} -body {
    ::broscil::range_grid 0.005 5.0
} -result {0.005 0.01581 0.05 0.1581 0.5 1.581 5.0}

test ranges-2.9 {a falling range fails} -body {
    ::broscil::range_grid 0.5 0.05
} -returnCodes error -match glob -result {*positive and rising*}

# Read and write the ranges file
set folder [file join $test_root build tests ranges]
file mkdir $folder
set written [dict create corner typ_1p20V_25C runs 4 wires {s00 0.0 s10 0.45} \
    far_ends {{s10 sg13g2_inv_1 A {} sg13g2_inv_1 1.9}} cells {sg13g2_inv_1 {loads {0.002 0.5} slews {0.005 2.0}}}]
::broscil::write_ranges -ranges $written -command "tests/library/ranges.test" [file join $folder ranges.tcl]

test ranges-3.1 {a written ranges file reads back} -body {
    set back [::broscil::read_ranges [file join $folder ranges.tcl]]
    list [dict get $back wires] [dict get $back far_ends] [dict get $back cells sg13g2_inv_1 loads]
} -result {{s00 0 s10 0.45} {{s10 sg13g2_inv_1 A {} sg13g2_inv_1 1.9}} {0.002 0.5}}

test ranges-3.2 {a garbled line fails with its number} -body {
    ::broscil::write_text [file join $folder garbled.tcl] "set_wire typ_1p20V_25C s10 0.45\nset_far_end typ_1p20V_25C s10 sg13g2_inv_1\n"
    ::broscil::read_ranges [file join $folder garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl line 2 is not a ranges line*}

test ranges-3.3 {a slew that is not a number fails} -body {
    ::broscil::write_text [file join $folder word.tcl] "set_far_end typ_1p20V_25C s10 sg13g2_inv_1 A {} sg13g2_inv_1 fast\n"
    ::broscil::read_ranges [file join $folder word.tcl]
} -returnCodes error -match glob -result {*'fast', not a positive number*}

test ranges-3.4 {a file of two corners fails} -body {
    ::broscil::write_text [file join $folder two.tcl] "set_wire typ_1p20V_25C s10 0.45\nset_wire slow_1p08V_125C s11 0.3\n"
    ::broscil::read_ranges [file join $folder two.tcl]
} -returnCodes error -match glob -result {*names corner slow_1p08V_125C*}

test ranges-3.5 {a file with no far end fails} -body {
    ::broscil::write_text [file join $folder empty.tcl] "set_wire typ_1p20V_25C s10 0.45\nset_range typ_1p20V_25C sg13g2_inv_1 -loads {0.002 0.5} -slews {0.005 2.0}\n"
    ::broscil::read_ranges [file join $folder empty.tcl]
} -returnCodes error -match glob -result {*holds no far-end line*}

test ranges-3.6 {a missing file fails} -body {
    ::broscil::read_ranges [file join $folder none.tcl]
} -returnCodes error -match glob -result {*none.tcl*}

# Check the committed corners
# The main job wrote the ranges, the grids and the Liberty of each corner; the SPEF that CI
# extracted must give the committed wires.
foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
    set path [file join $test_root liberty ranges $corner.tcl]
    set committed [::broscil::read_ranges $path]
    array unset ::broscil::grids
    ::broscil::read_grids [file join $test_root liberty grids $corner.tcl]
    set corner_grids [array get ::broscil::grids]
    set inputs [::broscil::liberty_inputs [file join $test_root liberty broscil_$corner.lib] [dict keys [dict get $committed cells]]]
    puts "ranges.test: $corner, [dict size [dict get $committed wires]] structures, [llength [dict get $committed far_ends]] far ends"

    test ranges-4.1-$corner "every shuttle load and slew at $corner lies inside its cell's tables" -body {
        ::broscil::check_ranges $committed $corner_grids $inputs
    } -result {}

    test ranges-4.2-$corner "a wire just past the largest at $corner fails" -body {
        set largest [tcl::mathfunc::max {*}[dict values [dict get $committed wires]]]
        set heavier $committed
        dict set heavier wires s99 [expr {$largest + 0.001}]
        expr {[llength [::broscil::check_ranges $heavier $corner_grids $inputs]] > 0}
    } -result 1

    test ranges-4.3-$corner "CI's extraction gives the committed wires at $corner" -body {
        set misses {}
        dict for {structure capacitance} [dict get $committed wires] {
            set spef [file join $test_root build structures spef $structure.spef]
            set net [dict get [::broscil::read_spef $spef] nets wire]
            set total 0.0
            foreach cap [dict get $net caps] {
                set total [expr {$total + [lindex $cap end]}]
            }
            if {abs(1e-3 * $total - $capacitance) > 1e-5 + 1e-4 * $capacitance} {
                lappend misses "$structure [format %.6g [expr {1e-3 * $total}]] pF against $capacitance"
            }
        }
        set misses
    } -result {}
}

cleanupTests
