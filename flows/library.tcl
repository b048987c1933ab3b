# Library flow: the driver waveform and the six ring cells at the three first corners
#
# bin/broscil flows/library.tcl -refine   main job: the shuttle's ranges, refined grids, every cell
#                                         at every corner, written to liberty/; needs the SPEF
#                                         that flows/structures.tcl writes
# bin/broscil flows/library.tcl           CI: a sample of cells on the committed grids

set refine [expr {"-refine" in $argv}]
set command [expr {[info exists main_command] ? $main_command : "bin/broscil flows/library.tcl -refine"}]

# Name each corner's sample
# Every sample library holds inv_1, nand2_2 and a third cell, since ABC refuses a library
# of fewer than three cell classes, and each other cell is rebuilt at one corner (design
# review RV-3). buf_4 is in every sample, because ABC warns on a library with no buffer.
set samples {
    typ_1p20V_25C   {sg13g2_inv_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_buf_4}
    slow_1p08V_125C {sg13g2_inv_1 sg13g2_nand2_2 sg13g2_buf_4}
    fast_1p32V_m40C {sg13g2_inv_1 sg13g2_nand2_2 sg13g2_mux2_1 sg13g2_buf_4}
}

# Set the driver waveform's measurement: loads in pF, the first stage's ramp in ns
# The loads are those of the chain test; 60 ps is its input slew.
set waveform_loads {0.005 0.04 0.15}
set waveform_slew 0.06

# Keep the straight-ramp Liberty's kit medians, in percent
# signoff's reference check on tests/cases/broscil_ramp_typ_1p20V_25C.lib, split by
# reference_split on that Liberty's grids; the Liberty came from the main job at 6e5c268.
set ramp_medians [dict create whole 6.25 signed -2.18 on 4.62 on_signed -4.00 \
    run "`signoff run signoff/broscil.toml --only reference` on the Liberty of commit 9905ecf, written by the main job at 6e5c268 with a straight-ramp input, split by reference_split on 2026-12-20"]

# Load the kit and the ring cells
source flows/cells.tcl

# Choose the driver waveform at the typical corner
# The main job writes it; CI measures it again and must find the committed shape.
set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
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

# Read the cells left out of the written libraries
# A cell whose model misses at a corner stands on signoff/pending as
# broscil:liberty:CELL/CORNER/present with its measured error.
set pending_rows [::broscil::pending::read signoff/pending]
set left_out [dict create]
foreach row $pending_rows {
    if {[regexp {^broscil:liberty:([^/]+)/([^/]+)/present$} [lindex $row 0] -> cell corner]} {
        dict lappend left_out $corner $cell
    }
}

# Characterise each corner
set halving_misses {}
dict for {corner condition} $corners {
    lassign $condition process voltage temperature
    set_operating_condition $corner -process $process -voltage $voltage -temperature $temperature
    set excluded [expr {[dict exists $left_out $corner] ? [dict get $left_out $corner] : {}}]
    set sample [lmap cell [dict get $samples $corner] {expr {$cell in $excluded ? [continue] : $cell}}]
    set grids liberty/grids/$corner.tcl

    if {$refine} {
        # Find the shuttle's ranges, then refine and prove the step
        set ranges [shuttle_ranges -spef build/structures/spef -cells $::broscil::cell_order -run build/ranges/$corner]
        write_ranges -ranges $ranges -command $command liberty/ranges/$corner.tcl
        char_library -refine -halve -ranges [dict get $ranges cells]
        write_grids -corner $corner -command $command $grids
        foreach entry [dict get [::broscil::library_data $corner] halving] {
            if {![dict get $entry pass]} {
                lappend halving_misses "$corner [dict get $entry cell] [dict get $entry related] {[dict get $entry side]} at [dict get $entry slew] ns, [dict get $entry load] pF: [dict get $entry figure] moved [format %.3f [dict get $entry move_ps]] ps"
            }
        }

        # Refuse a capped grid that is not listed
        set unlisted [::broscil::pending::unlisted_capped $pending_rows $corner]
        foreach entry $unlisted {
            ::broscil::say "capped at the point limit on [lindex $entry 1]: list [lindex $entry 0] on signoff/pending"
        }
        if {[llength $unlisted]} {
            ::broscil::fail "main job: [llength $unlisted] capped grids at $corner are not on signoff/pending"
        }

        # Write the whole library and the sample
        write_library -exclude $excluded build/lib/broscil_$corner.lib
        file copy -force build/lib/broscil_$corner.lib liberty/broscil_$corner.lib
        set others [lmap cell $::broscil::cell_order {expr {$cell in $sample ? [continue] : $cell}}]
        write_library -name broscil_sample_$corner -exclude $others build/lib/broscil_sample_$corner.lib
        file copy -force build/lib/broscil_sample_$corner.lib liberty/broscil_sample_$corner.lib
    } else {
        # Rebuild the sample on the committed grids
        char_library -grids $grids -cells $sample
        write_library -name broscil_sample_$corner build/lib/broscil_sample_$corner.lib
    }
}

# Explain sg13g2_mux2_1's S energy against the kit's
# From a probe of the extracted netlist at tt, 1.20 V, 25 C, 18.6 ps and 1 fF with this
# characteriser's energy definition, run on 2026-12-20 outside the main job.
set notes [dict create typ_1p20V_25C [list "sg13g2_mux2_1 S energy against the kit's" \
    "A trial of the earlier code gave S's rise plus fall energy at 18.6 ps and 1 fF as 1.52 times the kit's. A probe of the extracted netlist at that point, with this characteriser's definition of energy, reproduced it: the state of the larger delay (A0=1, A1=0) gives 13.65 and 13.52 fJ against the kit's default group of 9.08 and 8.72 fJ, 1.53 times, where A0 and A1 come to 0.96 and 0.99 times the kit's. The cause is where the select inverter's energy is booked. S switches the inverter and the stack nodes behind it whether or not X moves (7.5 to 7.7 fJ a rise and fall with A0 and A1 equal); the kit books that energy as pin S's own internal_power (4.08 and 4.16 fJ, with no when), and its S to X groups leave it out, while Broscil's arc holds the whole cell's supply charge. The kit's S to X arc plus its pin-S power comes to 26.75 fJ against Broscil's 27.16 fJ (1.5 % apart). The kit's default S to X group is a copy of its !A0&A1 group, not a maximum. Broscil's default arc now holds the largest energy of the two states on each edge (13.65 and 17.19 fJ in that probe), so its S energy reads higher still against the kit's default group. Broscil writes no input-pin internal_power, so in OpenSTA's power an S toggle with A0 and A1 equal costs nothing."]]

# Sign off and report in the main job
if {$refine} {
    set signoff [run_signoff signoff/broscil.toml]
    dict for {corner condition} $corners {
        set corner_notes [expr {[dict exists $notes $corner] ? [dict get $notes $corner] : {}}]
        write_report -corner $corner -signoff $signoff -command $command \
            -reference build/signoff/broscil/models/reference.$corner.csv \
            -ranges [read_ranges liberty/ranges/$corner.tcl] -notes $corner_notes reports/library-$corner.md
    }

    # Time the chains with this Liberty and the straight ramp's
    set corner typ_1p20V_25C
    set_operating_condition $corner -process tt -voltage 1.2 -temperature 25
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
    if {[llength $halving_misses]} {
        ::broscil::fail "main job: halving the step moved [llength $halving_misses] points past 0.2 % or 0.1 ps; the first: [lindex $halving_misses 0]"
    }
    if {![regexp {^SIGNOFF (PASS|OPEN)} [dict get $signoff verdict]]} {
        ::broscil::fail "main job: [dict get $signoff verdict]"
    }
}
