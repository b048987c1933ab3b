# Main job and CI run
#
# bin/broscil flows/main.tcl -refine   main job: refine the grids, sign off, write every report
# bin/broscil flows/main.tcl           CI: the committed grids, the structures, no committed report

set main [expr {"-refine" in $argv}]
set main_command [string trim "bin/broscil flows/main.tcl [join $argv]"]

# Extract the structures for the shuttle's ranges
# The main job's library flow reads their SPEF; the structure flow runs again in full
# after it, so that its reports read the new Liberty.
if {$main} {
    set argv {-extract}
    source flows/structures.tcl
}

# Characterise the cells
set argv [expr {$main ? {-refine} : {}}]
source flows/library.tcl

# Draw, check and extract the structures
set argv [expr {$main ? {-report} : {}}]
source flows/structures.tcl

# Reduce the structures' nets
set argv [expr {$main ? {-report} : {}}]
source flows/reduction.tcl

# Simulate the rings
set argv [expr {$main ? {-report} : {}}]
source flows/rings.tcl
