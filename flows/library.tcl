# Library flow: the driver waveform and the ring cells at typ_1p20V_25C
#
# bin/broscil flows/library.tcl -refine   main job: refine the grids, write them to liberty/grids/
# bin/broscil flows/library.tcl           CI: simulate exactly the committed grids

set refine [expr {"-refine" in $argv}]
set command [expr {[info exists main_command] ? $main_command : "bin/broscil flows/library.tcl -refine"}]
set corner typ_1p20V_25C
set grids liberty/grids/$corner.tcl

# Set the driver waveform's measurement: loads in pF, the first stage's ramp in ns
# The loads are those of the chain test; 60 ps is its input slew.
set waveform_loads {0.005 0.04 0.15}
set waveform_slew 0.06

# Keep the straight-ramp Liberty's kit medians, in percent
# signoff's reference check on tests/cases/broscil_ramp_typ_1p20V_25C.lib, split by
# reference_split on that Liberty's grids; the Liberty came from the main job at 6e5c268.
set ramp_medians [dict create whole 6.25 signed -2.18 on 4.62 on_signed -4.00 \
    run "`signoff run signoff/broscil.toml --only reference` on the Liberty of commit 9905ecf, written by the main job at 6e5c268 with a straight-ramp input, split by reference_split on 2026-12-20"]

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
set_var settle_share 0.01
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

# Define the ring cells
# All six give their output edges to the driver waveform; the first two are characterised.
define_cell -input {A} -output {Y} -function {Y "!A"} -template delay_ds1 sg13g2_inv_1
define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template delay_ds2 sg13g2_nand2_2
define_cell -input {A B} -output {Y} -function {Y "!(A|B)"} -template delay_ds1 sg13g2_nor2_1
define_cell -input {A1 A2 B1} -output {Y} -function {Y "!((A1&A2)|B1)"} -template delay_ds1 sg13g2_a21oi_1
define_cell -input {A0 A1 S} -output {X} -function {X "(A0&!S)|(A1&S)"} -template delay_ds1 sg13g2_mux2_1
define_cell -input {A} -output {X} -function {X "A"} -template delay_ds1 sg13g2_buf_4
set characterised {sg13g2_inv_1 sg13g2_nand2_2}

# Extract the netlists that signoff simulates
read_cells -config signoff/broscil.toml

# Choose the driver waveform
# The main job writes it; CI measures it again and must find the committed shape.
set edges [measure_waveforms -cells $::broscil::cell_order -loads $waveform_loads -slew $waveform_slew]
set measured [choose_waveform broscil_gate $edges]
if {$refine} {
    write_waveform $measured liberty/waveform.tcl signoff/waveform.toml $command
}
source liberty/waveform.tcl
set committed [::broscil::waveform::read_toml signoff/waveform.toml]
foreach {label shape} [list "the measured shape" $measured "signoff/waveform.toml" $committed] {
    ::broscil::waveform::require_same [driver_waveform] $shape $label
}
::broscil::say "library: driver waveform [dict get [driver_waveform] name] from [llength $edges] measured edges"

# Characterise
if {$refine} {
    char_library -refine -cells $characterised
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
    char_library -grids $grids -cells $characterised
}

# Write the library
write_library build/lib/broscil_$corner.lib

# Commit the sample, sign off and report in the main job
if {$refine} {
    file copy -force build/lib/broscil_$corner.lib liberty/broscil_$corner.lib
    set signoff [run_signoff signoff/broscil.toml]
    write_report -corner $corner -signoff $signoff -command $command \
        -reference build/signoff/broscil/models/reference.$corner.csv reports/library-$corner.md

    # Time the chains with this Liberty and the straight ramp's
    set chains [dict create]
    foreach {label liberty} [list "driver waveform" liberty/broscil_$corner.lib \
            "straight ramp" tests/cases/broscil_ramp_$corner.lib] {
        foreach load $waveform_loads {
            set timing [time_chain -liberty $liberty -load $load -slew $waveform_slew -run build/chain/$corner]
            dict lappend chains $label [dict merge [judge_chain $timing] [dict create load $load]]
        }
    }
    write_waveform_report -corner $corner -shape $measured -chains $chains -signoff $signoff \
        -reference build/signoff/broscil/models/reference.$corner.csv -before $ramp_medians \
        -command $command reports/waveform.md
    if {![regexp {^SIGNOFF (PASS|OPEN)} [dict get $signoff verdict]]} {
        ::broscil::fail "main job: [dict get $signoff verdict]"
    }
}
