# Reduction flow: pi models, Elmore delays and Ceff of the shuttle's nets, and their checks
#
# bin/broscil flows/reduction.tcl -report   main job: also write reports/reduction.md
# bin/broscil flows/reduction.tcl           CI: the same run, the report in build/reduction/
#
# It reads the SPEF that flows/structures.tcl wrote and the cell netlists that
# flows/library.tcl read; flows/main.tcl runs all three in turn.

set reduction_report [expr {"-report" in $argv ? "reports/reduction.md" : "build/reduction/reduction.md"}]
set reduction_command [expr {[info exists main_command] ? $main_command : [string trim "bin/broscil flows/reduction.tcl [join $argv]"]}]
set folder build/reduction
set liberty liberty/broscil_typ_1p20V_25C.lib
set started [clock milliseconds]

# Read the cells, unless the library flow ran in this process
if {![info exists ::broscil::cells(sg13g2_inv_1)]} {
    set saved_argv $argv
    set argv {}
    source flows/library.tcl
    set argv $saved_argv
}

# Set the corner of the Liberty it reads
# The library flow ends at its last corner.
set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25

# Load the shuttle table
::broscil::structure::clear
source structures/shuttle.tcl

# Reduce and check
# The input slew is 96.6 ps, the kit's second slew index.
set check [check_reduction -spef build/structures/spef -liberty $liberty -slew 0.0966 \
    -driver {sg13g2_inv_1 A Y} $folder]

# Report
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
write_reduction_report -command $reduction_command -check $check -minutes $minutes $reduction_report

# Fail on a missed bound
set failures [reduction_failures $check]
foreach failure $failures {
    ::broscil::say "reduction: $failure"
}
if {[llength $failures]} {
    ::broscil::fail "reduction: [llength $failures] checks missed; see $reduction_report"
}

# Check the pending rows of this flow
# A net with no Ceff stands as reduction:NAME:ceff; OpenSTA's falling edge without a pi
# stands as opensta:r_net_fall while OpenSTA holds none of its own.
set rows [::broscil::pending::read signoff/pending]
set outside [lmap row [dict get $check rows] {
    expr {[dict get $row outside] ne "" ? "reduction:[dict get $row name]:ceff" : [continue]}
}]
lassign [::broscil::pending::listed $rows reduction: $outside] unlisted stale
set missing [::broscil::reduce::falling_count [dict get $check sta] falling_missing]
lassign [::broscil::pending::listed $rows opensta:r_net_fall [expr {$missing ? {opensta:r_net_fall} : {}}]] unlisted_tool stale_tool
foreach key [concat $unlisted $unlisted_tool] {
    ::broscil::say "reduction: $key is not on signoff/pending"
}
foreach key [concat $stale $stale_tool] {
    ::broscil::say "reduction: $key is on signoff/pending but no longer holds"
}
if {[llength [concat $unlisted $unlisted_tool $stale $stale_tool]]} {
    ::broscil::fail "reduction: signoff/pending disagrees with the reduction; see $reduction_report"
}
::broscil::say "reduction: every check passed; [llength $outside] nets without a Ceff are on signoff/pending"
