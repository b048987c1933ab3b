# Liberty reading

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set scratch [file join $test_root build tests readers liberty]
file delete -force $scratch

# Write one Liberty case into the scratch folder
proc liberty_case {name text} {
    return [::broscil::write_text [file join $::scratch $name.lib] $text]
}

# Match a failure by its phrase and the line it names
# The expected value is the phrase and a list of lines, any of which may be named.
proc names_line {expected actual} {
    lassign $expected phrase lines
    if {![string match *$phrase* $actual]} {
        return 0
    }
    foreach line $lines {
        if {[regexp "line $line\\M" $actual]} {
            return 1
        }
    }
    return 0
}
customMatch names_line names_line

puts "libread.test: Broscil's own library"
set generated [::broscil::libread::read [file join $test_root liberty broscil_typ_1p20V_25C.lib]]

test libread-1.1 {the top group is the library} -body {
    list [lindex $generated 0] [lindex $generated 1]
} -result {library broscil_typ_1p20V_25C}

test libread-1.2 {a table gives its index and rows} -body {
    lsort [dict keys [::broscil::libread::table $generated sg13g2_inv_1 Y A cell_rise]]
} -result {index_1 index_2 rows}

# Read the inverter's first cell_rise from the text
# A plain regular expression, apart from the reader, gives the counts and corners.
set text [::broscil::read_text [file join $test_root liberty broscil_typ_1p20V_25C.lib]]
set start [string first "related_pin : \"A\"" [string range $text [string first "cell (sg13g2_inv_1)" $text] end]]
set group [string range $text [expr {[string first "cell (sg13g2_inv_1)" $text] + $start}] end]
regexp {cell_rise \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);} $group -> text_index_1 text_index_2 text_values
set text_rows [regexp -all -inline {"[^"]*"} $text_values]
set first_row [split [string trim [lindex $text_rows 0] {"}] ,]
set last_row [split [string trim [lindex $text_rows end] {"}] ,]
set expected_size [list [llength [split $text_index_1 ,]] [llength [split $text_index_2 ,]] [llength $text_rows] [llength $first_row]]
set expected_corners [list [string trim [lindex $first_row 0]] [string trim [lindex $last_row end]]]
puts "libread.test: the inverter's cell_rise in the text: [lrange $expected_size 0 1] by size, corners $expected_corners"

test libread-1.3 {the inverter's cell_rise has the text's size} -body {
    set table [::broscil::libread::table $generated sg13g2_inv_1 Y A cell_rise]
    list [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
        [llength [dict get $table rows]] [lsort -unique [lmap row [dict get $table rows] {llength $row}]]
} -result $expected_size

test libread-1.4 {the inverter's cell_rise corners are the text's} -body {
    set rows [dict get [::broscil::libread::table $generated sg13g2_inv_1 Y A cell_rise] rows]
    list [lindex $rows 0 0] [lindex $rows end end]
} -result $expected_corners

test libread-1.5 {the inverter's cell_rise index is the committed grid's} -body {
    # The grids file is read by Broscil's own grid reader, apart from the Liberty reader.
    ::broscil::read_grids [file join $test_root liberty grids typ_1p20V_25C.tcl]
    set grid $::broscil::grids([list typ_1p20V_25C sg13g2_inv_1 Y A])
    set table [::broscil::libread::table $generated sg13g2_inv_1 Y A cell_rise]
    expr {[dict get $table index_1] == [dict get $grid index_1] && [dict get $table index_2] == [dict get $grid index_2]}
} -result 1

puts "libread.test: the hand-written library"
set small [::broscil::libread::read [file join $test_root tests cases small.lib]]

test libread-2.1 {the index comes from the template} -body {
    set table [::broscil::libread::table $small small_buffer Y A cell_rise]
    list [dict get $table index_1] [dict get $table index_2]
} -result {{0.1 0.5} {0.01 0.02 0.05}}

test libread-2.2 {the arc with a when is ignored} -body {
    # the when arc, listed first, holds 9.1 to 9.6
    dict get [::broscil::libread::table $small small_buffer Y A cell_rise] rows
} -result {{1.1 1.2 1.3} {2.1 2.2 2.3}}

test libread-2.3 {a table's own index overrides the template} -body {
    set table [::broscil::libread::table $small small_buffer Y A cell_fall]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table rows]
} -result {{0.1 0.5} {0.03 0.06 0.09} {{3.1 3.2 3.3} {4.1 4.2 4.3}}}

test libread-2.4 {comments are dropped and attributes after them read} -body {
    # the comment across lines holds a cell hidden, which must not be read
    list [dict get [lindex $small 2] time_unit] [dict get [lindex $small 2] capacitive_load_unit] \
        [llength [::broscil::libread::children $small cell hidden]]
} -result {1ns {1 pf} 0}

test libread-2.5 {backslash-newlines are read as spaces} -body {
    # a backslash left in would count as a seventh value; each quoted row stays a row
    set cell [lindex [::broscil::libread::children $small cell small_buffer] 0]
    set pin [lindex [::broscil::libread::children $cell pin Y] 0]
    set timing [lindex [::broscil::libread::children $pin timing] 1]
    dict get [lindex [::broscil::libread::children $timing cell_rise] 0 2] values
} -result {{1.1 1.2 1.3} {2.1 2.2 2.3}}

test libread-2.6 {a table with a wrong number of values fails} -body {
    ::broscil::libread::table $small small_short Y A cell_rise
} -returnCodes error -result {read_liberty: small_short cell_rise holds 5 values for a 2 by 3 table}

test libread-2.7 {a table whose rows are ragged fails} -body {
    # six values in all, but rows of 2 and 4 for 3 loads
    ::broscil::libread::table $small small_ragged Y A cell_rise
} -returnCodes error -match glob -result {*small_ragged cell_rise*}

test libread-2.8 {a table without values fails} -body {
    ::broscil::libread::table $small small_empty Y A cell_rise
} -returnCodes error -match glob -result {read_liberty: small_empty cell_rise *values*}

test libread-2.9 {an absent cell fails} -body {
    ::broscil::libread::table $small small_nothing Y A cell_rise
} -returnCodes error -result {read_liberty: the library has 0 cells named small_nothing}

test libread-2.10 {two cells of one name fail} -body {
    ::broscil::libread::table $small small_twin Y A cell_rise
} -returnCodes error -result {read_liberty: the library has 2 cells named small_twin}

test libread-2.11 {an absent pin fails} -body {
    ::broscil::libread::table $small small_buffer Q A cell_rise
} -returnCodes error -result {read_liberty: cell small_buffer has 0 pins named Q}

test libread-2.12 {an absent related pin fails} -body {
    ::broscil::libread::table $small small_buffer Y B cell_rise
} -returnCodes error -result {read_liberty: small_buffer B to Y has 0 cell_rise tables without a when}

puts "libread.test: garbled and missing files"

test libread-3.1 {a missing file fails} -body {
    ::broscil::libread::read [file join $scratch no_such.lib]
} -returnCodes error -match glob -result {read_liberty: cannot read *no_such.lib}

test libread-3.2 {a file that ends inside a group fails} -body {
    # the cell opens on line 2 and the file ends on line 3; either names the place
    ::broscil::libread::read [liberty_case truncated "library (cut) \{\n  cell (half) \{\n    area : 1;\n"]
} -returnCodes error -match names_line -result {{ends inside a group} {2 3}}

test libread-3.3 {a file not opening with library fails} -body {
    # the cell opens on line 2, under a comment
    ::broscil::libread::read [liberty_case no_library "/* a lone cell */\ncell (lonely) {\n  area : 1;\n}\n"]
} -returnCodes error -match names_line -result {{does not open with a library group} 2}

test libread-3.4 {text after the library group fails} -body {
    ::broscil::libread::read [liberty_case after "library (early) {\n  time_unit : \"1ns\";\n}\n\ncell (stray) {\n}\n"]
} -returnCodes error -match names_line -result {{text after its library group} 5}

test libread-3.5 {an attribute without ':' or '(' fails} -body {
    ::broscil::libread::read [liberty_case no_colon "library (bad) {\n  /* one\n     two */\n  time_unit = \"1ns\";\n}\n"]
} -returnCodes error -match names_line -result {{'time_unit' is followed by '='} 4}

test libread-3.6 {a quote left open fails} -body {
    ::broscil::libread::read [liberty_case open_quote "library (bad) {\n  time_unit : \"1ns;\n}\n"]
} -returnCodes error -match names_line -result {quote 2}

cleanupTests
