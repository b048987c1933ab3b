# Ring flow: the shuttle's rings at the three first corners, their prediction and checks
#
# bin/broscil flows/rings.tcl -report   main job: every structure, cell, corner and load
#                                       model; writes reports/rings.md and CI's sample,
#                                       tests/cases/rings_sample.csv
# bin/broscil flows/rings.tcl           CI: the fixed sample, compared with that file
#
# It reads the SPEF and fine networks that flows/structures.tcl writes and the committed
# Liberty of each corner; flows/main.tcl runs it last.

set rings_main [expr {"-report" in $argv}]
set rings_report [expr {$rings_main ? "reports/rings.md" : "build/rings/rings.md"}]
set rings_command [expr {[info exists main_command] ? $main_command : [string trim "bin/broscil flows/rings.tcl [join $argv]"]}]
set sample_path tests/cases/rings_sample.csv
set started [clock milliseconds]
set before [::broscil::jobs::statistics]

# Name CI's sample: low, middle and high resistance, and the direct run's structure
set sample_structures {s16 s11 s01}
set sample_cells {sg13g2_inv_1 sg13g2_buf_4}
set direct_structure s11

# Name the halving's structures: the most resistive of each family
set halving_structures {none s00 serpentine s01 coupled s09 comb s17 plate s26}

# Check that CI has its committed figures
if {!$rings_main && ![file readable $sample_path]} {
    ::broscil::fail "rings: no $sample_path; the main job, bin/broscil flows/main.tcl -refine, writes it"
}

# Read the cells, unless another flow did in this process
if {![info exists ::broscil::cells(sg13g2_inv_1)] || ![dict exists $::broscil::cells(sg13g2_inv_1) netlist_text]} {
    source flows/cells.tcl
}

# Load the shuttle table
::broscil::structure::clear
source structures/shuttle.tcl
set all_structures [lmap entry [::broscil::structure::all] {dict get $entry name}]

# Read the cells left out of each corner's Liberty
set left_out [dict create]
foreach row [::broscil::pending::read signoff/pending] {
    if {[regexp {^broscil:liberty:([^/]+)/([^/]+)/present$} [lindex $row 0] -> cell corner]} {
        dict lappend left_out $corner $cell
    }
}

# Simulate the rings
# The main job runs every structure, cell and load model at every corner; CI its sample.
set rings {}
set direct {}
dict for {corner condition} $corners {
    if {!$rings_main && $corner ne "typ_1p20V_25C"} {
        continue
    }
    lassign $condition process voltage temperature
    set_operating_condition $corner -process $process -voltage $voltage -temperature $temperature
    set liberty liberty/broscil_$corner.lib
    set excluded [expr {[dict exists $left_out $corner] ? [dict get $left_out $corner] : {}}]
    if {"sg13g2_nand2_2" in $excluded} {
        ::broscil::say "rings: sg13g2_nand2_2 is left out at $corner, so no ring runs there"
        continue
    }
    set cells [lmap cell $::broscil::cell_order {expr {$cell in $excluded ? [continue] : $cell}}]
    if {$rings_main} {
        lappend rings {*}[simulate_rings -structures $all_structures -cells $cells -liberty $liberty \
            -run build/rings/$corner build/structures]
    } else {
        lappend rings {*}[simulate_rings -structures $sample_structures -cells $sample_cells -loads full \
            -liberty $liberty -run build/rings/$corner build/structures]
    }

    # Run the direct long rings at the typical corner (design review DR-11)
    if {$corner eq "typ_1p20V_25C"} {
        set direct_cells [expr {$rings_main ? $cells : {sg13g2_inv_1}}]
        set long [simulate_rings -structures $direct_structure -cells $direct_cells -loads full \
            -stages $::broscil::rings::predicted_stages -liberty $liberty -run build/rings/$corner build/structures]
        foreach ring $long {
            set short [lindex [lmap entry $rings {expr {[dict get $entry structure] eq $direct_structure && [dict get $entry cell] eq [dict get $ring cell] && [dict get $entry corner] eq $corner && [dict get $entry load] eq "full" ? $entry : [continue]}}] 0]
            set predicted [predict_ring $short $::broscil::rings::predicted_stages]
            lappend direct [dict create short $short long $ring \
                f [expr {[dict get $predicted frequency] / [dict get $ring frequency] - 1.0}] \
                IA [expr {[dict get $predicted active] / [dict get $ring active] - 1.0}] \
                IQ [expr {[dict get $predicted quiescent] / [dict get $ring quiescent] - 1.0}]]
        }
    }
}

# Check the slews and loads against the tables, and IQ against the leakage
set reference [lmap ring $rings {expr {[dict get $ring load] in {full none} ? $ring : [continue]}}]
set table_misses {}
set leakage {}
set table_points 0
foreach corner [lsort -unique [lmap ring $reference {dict get $ring corner}]] {
    set library [::broscil::libread::read liberty/broscil_$corner.lib]
    set group [lmap ring $reference {expr {[dict get $ring corner] eq $corner ? $ring : [continue]}}]
    set vdd [lindex [dict get $corners $corner] 1]
    lappend table_misses {*}[check_ring_tables $group $library]
    foreach ring $group {
        incr table_points [expr {2 * [dict get $ring count]}]
        lappend leakage [dict merge [dict create cell [dict get $ring cell] corner $corner structure [dict get $ring structure]] \
            [::broscil::rings::leakage $ring $library $vdd]]
    }
}

# Run rings again with a change and compare with the rings of record
proc halve {family structure cells load change option} {
    set entries {}
    foreach changed [simulate_rings -structures $structure -cells $cells -loads $load {*}$option \
            -liberty liberty/broscil_typ_1p20V_25C.lib -run build/rings/typ_1p20V_25C build/structures] {
        set base [lindex [lmap ring $::rings {
            expr {[dict get $ring structure] eq $structure && [dict get $ring cell] eq [dict get $changed cell]
                && [dict get $ring corner] eq "typ_1p20V_25C" && [dict get $ring load] eq $load ? $ring : [continue]}
        }] 0]
        lappend entries [dict create family $family structure $structure cell [dict get $changed cell] load $load change $change \
            sections "[dict get $base wire sections] to [dict get $changed wire sections]" \
            f [expr {[dict get $changed frequency] / [dict get $base frequency] - 1.0}] \
            IA [expr {[dict get $changed active] / [dict get $base active] - 1.0}]]
    }
    return $entries
}

# Halve the step and double the sections once per family (design review DR-5)
set halving {}
if {$rings_main} {
    set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
    set typ_cells [lsort -unique [lmap ring $reference {expr {[dict get $ring corner] eq "typ_1p20V_25C" ? [dict get $ring cell] : [continue]}}]]
    foreach {family structure} $halving_structures {
        set load [expr {$family eq "none" ? "none" : "full"}]
        set changes [list "half the step" {-divisor 2} $typ_cells]
        if {$family ne "none"} {
            lappend changes "twice the sections" {-sections 2} sg13g2_inv_1
        }
        foreach {change option change_cells} $changes {
            lappend halving {*}[halve $family $structure $change_cells $load $change $option]
        }
    }

    # Halve the step on the pi and lumped loads too
    # The lumped load ran 0.8 % fast at ten steps a transition, so it gets its own proof.
    foreach load {pi lumped} {
        lappend halving {*}[halve serpentine s01 sg13g2_buf_4 $load "half the step" {-divisor 2}]
    }
}

# Read the driver resistances
set drivers [dict create]
foreach corner [lsort -unique [lmap ring $rings {dict get $ring corner}]] {
    foreach cell [lsort -unique [lmap ring $rings {expr {[dict get $ring corner] eq $corner ? [dict get $ring cell] : [continue]}}]] {
        set case [::broscil::rings::ring_case $cell]
        dict set drivers [list $cell $corner] [driver_resistance liberty/broscil_$corner.lib $cell [dict get $case output] [dict get $case related]]
    }
}

# Write the ring table and the report
write_ring_table [concat $rings [lmap entry $direct {dict get $entry long}]] build/rings
set after [::broscil::jobs::statistics]
set runs [dict map {key value} $after {expr {$value - [dict get $before $key]}}]
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
set checks [dict create tables $table_misses table_points $table_points leakage $leakage direct $direct \
    halving $halving drivers $drivers runs $runs]
write_rings_report -rings $rings -checks $checks -command $rings_command -minutes $minutes $rings_report

# Write CI's sample, or compare with it
set sample [lmap ring $rings {
    expr {[dict get $ring corner] eq "typ_1p20V_25C" && [dict get $ring load] eq "full"
        && [dict get $ring structure] in $sample_structures && [dict get $ring cell] in $sample_cells ? $ring : [continue]}
}]
lappend sample {*}[lmap entry $direct {expr {[dict get $entry long cell] eq "sg13g2_inv_1" ? [dict get $entry long] : [continue]}}]
set failures {}
if {$rings_main} {
    ::broscil::rings::write_sample $sample $sample_path $rings_command
} else {
    foreach miss [::broscil::rings::compare_sample $sample [::broscil::rings::read_sample $sample_path] 0.001] {
        lappend failures "CI's sample: $miss"
    }
}

# Fail on a missed bound
foreach miss $table_misses {
    lappend failures "[dict get $miss cell] on [dict get $miss structure] at [dict get $miss corner], stage [dict get $miss stage] [dict get $miss edge]: [dict get $miss what] [format %.6g [dict get $miss value]] lies outside [dict get $miss first] to [dict get $miss last] of [dict get $miss table]"
}
foreach entry $leakage {
    if {abs([dict get $entry error]) > 0.01} {
        lappend failures "[dict get $entry cell] on [dict get $entry structure] at [dict get $entry corner]: IQ [format %+.3f [expr {100.0 * [dict get $entry error]}]] % off the Liberty's leakage, past 1 %"
    }
}
foreach entry $direct {
    foreach figure {f IA} {
        if {abs([dict get $entry $figure]) > 0.01} {
            lappend failures "[dict get $entry long cell] on $direct_structure: the $::broscil::rings::predicted_stages-stage prediction's $figure is [format %+.3f [expr {100.0 * [dict get $entry $figure]}]] % off the direct run, past 1 %"
        }
    }
}
foreach entry $halving {
    foreach figure {f IA} {
        if {abs([dict get $entry $figure]) > 0.0005} {
            lappend failures "[dict get $entry cell] on [dict get $entry structure] ([dict get $entry family]): [dict get $entry change] moved $figure by [format %+.4f [expr {100.0 * [dict get $entry $figure]}]] %, past 0.05 %"
        }
    }
}
foreach failure $failures {
    ::broscil::say "rings: $failure"
}
if {[llength $failures]} {
    ::broscil::fail "rings: [llength $failures] checks missed; see $rings_report"
}
::broscil::say "rings: [llength $rings] rings and [llength $direct] direct runs, every check passed"
