# Cell functions and arcs

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

::broscil::define_template -type delay -index_1 {0.01 0.1} -index_2 {0.001 0.01} small
::broscil::define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template small test_nand2
::broscil::define_cell -input {A B} -output {Y} -function {Y "!(A|B)"} -template small test_nor2
::broscil::define_cell -input {A0 A1 S} -output {X} -function {X "(A0&!S)|(A1&S)"} -template small test_mux2
::broscil::define_cell -input {A1 A2 B1} -output {Y} -function {Y "!((A1&A2)|B1)"} -template small test_a21oi

# Summarise arcs as related pin, sense and side states
proc arc_summary {cell} {
    set summary {}
    foreach arc [::broscil::cell_arcs $cell] {
        lappend summary [dict get $arc related] [dict get $arc timing_sense] \
            [lmap side [dict get $arc sides] {dict get $side side}]
    }
    return $summary
}

test arcs-1.1 {nand2 needs the other input high} -body {
    arc_summary test_nand2
} -result {A negative_unate {{B 1}} B negative_unate {{A 1}}}

test arcs-1.2 {nor2 needs the other input low} -body {
    arc_summary test_nor2
} -result {A negative_unate {{B 0}} B negative_unate {{A 0}}}

test arcs-1.3 {mux2 select is non-unate with two data states} -body {
    lrange [arc_summary test_mux2] 6 end
} -result {S non_unate {{A0 0 A1 1} {A0 1 A1 0}}}

test arcs-1.4 {a21oi B1 has three states of A1 and A2} -body {
    lrange [arc_summary test_a21oi] 6 end
} -result {B1 negative_unate {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}

test arcs-1.5 {a function naming an unknown pin fails} -body {
    ::broscil::define_cell -input {A} -output {Y} -function {Y "!(A&C)"} -template small test_bad
} -returnCodes error -match glob -result {*names C, which is not an input*}

test arcs-1.6 {an output that ignores an input fails} -body {
    ::broscil::define_cell -input {A B} -output {Y} -function {Y "!A"} -template small test_ignores
    ::broscil::cell_arcs test_ignores
} -returnCodes error -result {cell test_ignores: output Y does not depend on B}

test template-1.1 {a falling index fails} -body {
    ::broscil::define_template -type delay -index_1 {0.1 0.01} -index_2 {0.001 0.01} falling
} -returnCodes error -match glob -result {*must ascend, '0.01' follows '0.1'}

test grids-1.1 {a garbled grid line fails with its line number} -setup {
    set path [file join $test_root build tests grids_garbled.tcl]
    ::broscil::write_text $path "# grids\nset_grid typ sg13g2_inv_1 Y A -index_1 {0.1 0.2}\n"
} -body {
    ::broscil::read_grids $path
} -returnCodes error -match glob -result {*line 2 is not a set_grid line*}

test grids-1.2 {a missing grid file fails} -body {
    ::broscil::read_grids [file join $test_root build tests no_such_grids.tcl]
} -returnCodes error -match glob -result {cannot read *no_such_grids.tcl}

test grids-1.4 {a grid given twice fails} -setup {
    set path [file join $test_root build tests grids_twice.tcl]
    set line "set_grid typ sg13g2_inv_1 Y A -index_1 {0.1 0.2} -index_2 {0.001 0.01}"
    ::broscil::write_text $path "$line\n$line\n"
} -body {
    ::broscil::read_grids $path
} -returnCodes error -match glob -result {*line 2 repeats the grid of typ/sg13g2_inv_1/Y/A from line 1}

test grids-1.3 {written grids read back} -setup {
    set path [file join $test_root build tests grids_round_trip.tcl]
    array unset ::broscil::grids
    set ::broscil::grids([list round sg13g2_inv_1 Y A]) [dict create index_1 {0.01 0.02 0.5} index_2 {0.001 0.3} capped {}]
} -body {
    ::broscil::write_grids -corner round -command "tests/cells/cells.test" $path
    array unset ::broscil::grids
    ::broscil::read_grids $path
    dict get $::broscil::grids([list round sg13g2_inv_1 Y A]) index_1
} -result {0.01 0.02 0.5}

cleanupTests
