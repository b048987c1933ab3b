# Library flow: the ring cells at typ_1p20V_25C
#
# bin/broscil flows/library.tcl -refine   main job: refine the grids, write them to liberty/grids/
# bin/broscil flows/library.tcl           CI: simulate exactly the committed grids

set refine [expr {"-refine" in $argv}]
set command [expr {[info exists main_command] ? $main_command : "bin/broscil flows/library.tcl -refine"}]
set corner typ_1p20V_25C
set grids liberty/grids/$corner.tcl

# Load the kit
load_kit ihp-sg13g2

# Set the thresholds
set_var delay_inp_rise 0.5
set_var delay_inp_fall 0.5
set_var delay_out_rise 0.5
set_var delay_out_fall 0.5
set_var slew_lower_rise 0.2
set_var slew_upper_rise 0.8
set_var slew_lower_fall 0.2
set_var slew_upper_fall 0.8

# Set the measurement conditions
# Pin capacitance is taken at 96.6 ps and 23.4 fF, the second slew and load of inv_1's range.
set_var capacitance_slew 0.0966
set_var capacitance_load 0.0234
set_var settle_constants 10
set_var step_fraction 50

# Set the corner
set_operating_condition $corner -process tt -voltage 1.2 -temperature 25

# Define the starting grids, the kit's range
define_template -type delay \
    -index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} \
    -index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} \
    delay_ds1
define_template -type delay \
    -index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} \
    -index_2 {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6} \
    delay_ds2

# Define the cells
define_cell -input {A} -output {Y} -function {Y "!A"} -template delay_ds1 sg13g2_inv_1
define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template delay_ds2 sg13g2_nand2_2

# Extract the netlists that signoff simulates
read_cells -config signoff/broscil.toml

# Characterise
if {$refine} {
    char_library -refine
    write_grids -corner $corner -command $command $grids

    # Refuse a capped grid that is not listed
    set unlisted [::broscil::pending::unlisted_capped [::broscil::pending::read signoff/pending] $corner]
    foreach entry $unlisted {
        ::broscil::say "capped at the point limit on [lindex $entry 1]: list [lindex $entry 0] on signoff/pending"
    }
    if {[llength $unlisted]} {
        ::broscil::fail "main job: [llength $unlisted] capped grids are not on signoff/pending"
    }
} else {
    char_library -grids $grids
}

# Write the library
write_library build/lib/broscil_$corner.lib

# Commit the sample, sign off and report in the main job
if {$refine} {
    file copy -force build/lib/broscil_$corner.lib liberty/broscil_$corner.lib
    set signoff [run_signoff signoff/broscil.toml]
    write_report -corner $corner -signoff $signoff -command $command \
        -reference build/signoff/broscil/models/reference.$corner.csv reports/library-$corner.md
    if {![regexp {^SIGNOFF (PASS|OPEN)} [dict get $signoff verdict]]} {
        ::broscil::fail "main job: [dict get $signoff verdict]"
    }
}
