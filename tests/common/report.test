# Run stamps of the reports

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

puts "report.test: run stamps"
set saved $::broscil::start_state
set head [lindex [::broscil::source_state] 0]

test report-1.1 {the stamp names the commit the run started from} -body {
    set ::broscil::start_state [list 0 [list $head 0]]
    ::broscil::run_stamp
} -cleanup {
    set ::broscil::start_state $saved
} -match glob -result "at commit $head on * cores"

test report-1.2 {a run started from another commit says that HEAD moved} -body {
    set ::broscil::start_state {0 {abc1234 0}}
    ::broscil::run_stamp
} -cleanup {
    set ::broscil::start_state $saved
} -match glob -result "at commit abc1234 (HEAD moved to $head during the run) on *"

test report-1.3 {changes at the start are named} -body {
    set ::broscil::start_state [list 0 [list $head 1]]
    ::broscil::run_stamp
} -cleanup {
    set ::broscil::start_state $saved
} -match glob -result "at commit $head with uncommitted changes on *"

test report-1.4 {a start git could not read fails} -body {
    set ::broscil::start_state {1 {not a git repository}}
    ::broscil::run_stamp
} -cleanup {
    set ::broscil::start_state $saved
} -returnCodes error -result {run_stamp: git could not tell the commit this run started from: not a git repository}

# Split a made-up kit comparison by grid origin
# Two arcs of one cell on a grid that refinement grew; unequal errors, the when arc's too.
puts "report.test: the kit median split by grid origin"
set folder [file join $test_root build tests report]
file mkdir $folder
::broscil::define_template -type delay -index_1 {0.01 1.0} -index_2 {0.001 0.1} report_kit
::broscil::define_cell -input {A B} -output {Y} -function {Y "!(A|B)"} -template report_kit report_cell
foreach related {A B} {
    set ::broscil::grids([list report_corner report_cell Y $related]) [dict create index_1 {0.01 0.1 1.0} index_2 {0.001 0.1} \
        capped {} start_index_1 {0.01 1.0} start_index_2 {0.001 0.1}]
}
set csv [file join $folder reference.csv]
::broscil::write_text $csv "cell,arc,timing_type,table,index,own_ps,kit_ps
report_cell,A-Y,combinational,cell_fall,0 0,101,100
report_cell,A-Y,combinational,cell_fall,1 0,110,100
report_cell,B-Y@!A,combinational,cell_rise,2 1,96,100
report_cell,B-Y,combinational,cell_rise,0 1,97,100
"

test report-2.1 {entries on the starting grid and those refinement added are split, the when arc's included} -body {
    set split [::broscil::reference_split $csv report_corner]
    list [dict get $split on_count] [dict get $split added_count] [format %.2f [dict get $split on]] \
        [format %.2f [dict get $split added]] [format %.2f [dict get $split whole]]
} -result {3 1 3.00 10.00 3.50}

test report-2.2 {an arc that is not RELATED-OUTPUT fails} -body {
    ::broscil::write_text [file join $folder garbled.csv] "cell,arc,timing_type,table,index,own_ps,kit_ps
report_cell,AY,combinational,cell_fall,0 0,101,100
"
    ::broscil::reference_split [file join $folder garbled.csv] report_corner
} -returnCodes error -match glob -result {*arc 'AY' that is not RELATED-OUTPUT*}

test report-2.3 {an arc with no grid fails} -body {
    ::broscil::write_text [file join $folder other.csv] "cell,arc,timing_type,table,index,own_ps,kit_ps
report_cell,C-Y,combinational,cell_fall,0 0,101,100
"
    ::broscil::reference_split [file join $folder other.csv] report_corner
} -returnCodes error -match glob -result {*names report_corner/report_cell/Y/C, which has no grid*}

test report-2.4 {a kit value that is not a number fails} -body {
    ::broscil::write_text [file join $folder word.csv] "cell,arc,timing_type,table,index,own_ps,kit_ps
report_cell,A-Y,combinational,cell_fall,0 0,101,none
"
    ::broscil::reference_split [file join $folder word.csv] report_corner
} -returnCodes error -match glob -result {*'101' against 'none' ps*}

test report-3.1 {a section gives its heading, text, header and a rule of as many columns} -body {
    ::broscil::section "Chains" "Eight stages." "Load | Input | [join {a b c} { | }]"
} -result {{## Chains} {} {Eight stages.} {} {| Load | Input | a | b | c |} |---|---|---|---|---|}

test report-3.2 {a section leaves out an empty text and a missing header} -body {
    ::broscil::section "Misses" ""
} -result {{## Misses} {}}

test report-3.3 {a table adds a line a row and a blank line} -body {
    ::broscil::table "Step" "Halved once." "Cell | Move" {{| inv_1 | 0.01 % |} {| buf_4 | 0.02 % |}}
} -result {{## Step} {} {Halved once.} {} {| Cell | Move |} |---|---| {| inv_1 | 0.01 % |} {| buf_4 | 0.02 % |} {}}

test report-3.4 {a report is written from its sections in order and ends with a newline} -body {
    set path [file join $folder sections.md]
    list [::broscil::write_lines report.test $path {{# Title} {}} {{## One} {}} [list "last line"]] [::broscil::read_text $path]
} -result [list [file join $folder sections.md] "# Title\n\n## One\n\nlast line\n"]

test report-3.5 {a report whose path is a folder fails} -body {
    ::broscil::write_lines report.test $folder {{# Title}}
} -returnCodes error -match glob -result {*couldn't open*}

cleanupTests
