# Pending list and its accuracy rule

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set folder [file join $test_root build tests]
file mkdir $folder

test pending-1.1 {a row of signoff's arcs check is an accuracy row} -body {
    ::broscil::pending::accuracy_rows {{broscil:arcs:sg13g2_inv_1/* {3 % over at one point}}}
} -result {{broscil:arcs:sg13g2_inv_1/* {3 % over at one point}}}

test pending-1.2 {the kit median is an accuracy row} -body {
    llength [::broscil::pending::accuracy_rows {{broscil:goals:kit_median_error_typ_1p20V_25C_extracted_pct {12 %}}}]
} -result 1

test pending-1.3 {a part not built yet may name an accuracy check} -body {
    ::broscil::pending::accuracy_rows {{mission:timing_proof {not built yet: chains}}}
} -result {}

test pending-1.4 {a left-out cell is not an accuracy row} -body {
    ::broscil::pending::accuracy_rows {{broscil:liberty:sg13g2_nor2_1/typ_1p20V_25C/present {left out: 7 % at one point}}}
} -result {}

test pending-1.5 {a row with a key and no reason fails} -setup {
    ::broscil::write_text [file join $folder pending_garbled] "# list\nmission:rings\n"
} -body {
    ::broscil::pending::read [file join $folder pending_garbled]
} -returnCodes error -match glob -result {*line 2 has a key and no reason*}

test pending-1.6 {a missing list fails} -body {
    ::broscil::pending::read [file join $folder no_such_pending]
} -returnCodes error -match glob -result {pending list * is missing}

test pending-1.7 {the project's list reads with no accuracy row} -body {
    ::broscil::pending::accuracy_rows [::broscil::pending::read [file join $test_root signoff pending]]
} -result {}

test pending-2.1 {a capped grid without its row is found} -setup {
    array unset ::broscil::grids
    set ::broscil::grids([list typ sg13g2_inv_1 Y A]) [dict create index_1 {1 2} index_2 {1 2} capped index_1]
    set ::broscil::grids([list typ sg13g2_nand2_2 Y A]) [dict create index_1 {1 2} index_2 {1 2} capped {}]
} -body {
    ::broscil::pending::unlisted_capped {{mission:rings {not built yet}}} typ
} -result {{char:capped:typ/sg13g2_inv_1/Y/A index_1}}

test pending-2.2 {a capped grid with its row passes} -body {
    ::broscil::pending::unlisted_capped {{char:capped:typ/sg13g2_inv_1/Y/A {14 points on index_1, 3 % at one midpoint}}} typ
} -result {}

cleanupTests
