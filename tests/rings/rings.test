# Rings: the measurement, the 51-stage prediction and the ring checks

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
setup_characteriser
::broscil::define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template test_ds1 sg13g2_nand2_2
::broscil::read_cells -config signoff/broscil.toml sg13g2_nand2_2
set liberty [file join $test_root liberty broscil_typ_1p20V_25C.lib]
set library [::broscil::libread::read $liberty]
set corner [::broscil::current_corner]
set run [file join $test_root build tests rings]

# Build made-up ring figures
# Every stage's delay differs; the first, the last and the middle stage most of all.
proc made_up_ring {} {
    set stages {}
    foreach index {0 1 2 3 4 5 6 7 8 9 10} {
        set rise [expr {$index == 0 ? 0.061 : ($index == 10 ? 0.064 : ($index == 5 ? 0.0528 : 0.050 + 0.001 * $index))}]
        set fall [expr {$rise + 0.002}]
        lappend stages [dict create cell [expr {$index ? "sg13g2_inv_1" : "sg13g2_nand2_2"}] \
            delay [dict create rise $rise fall $fall] charge [expr {10.0 + $index}] quiescent [expr {0.001 * (1 + $index % 2) + 1e-5 * $index}]]
    }
    return [dict create count 11 stages $stages]
}

test rings-1.1 {the 51-stage period is the 11 stages plus 40 times the middle one, by hand} -body {
    # Rises: 0.061 + 0.064 + 0.0528 for the NAND, the last and the middle stage, and
    # 0.051 to 0.059 without 0.055 for the others, 0.440: 0.6178 ns. Each fall is 2 ps
    # more: 0.6398 ns. Forty middle stages add 40 * (0.0528 + 0.0548) = 4.304 ns: 5.5616 ns.
    dict get [::broscil::predict_ring [made_up_ring] 51] period
} -match near -result {5.5616 1e-12}

test rings-1.2 {the 51-stage charge and current follow the same sum, by hand} -body {
    # Charges 10 to 20 fC sum to 165; forty middle stages add 40 * 15 = 600: 765 fC over
    # 5.5616 ns is 137.550 uA, and 1 / 5.5616 ns is 179.804 MHz.
    set predicted [::broscil::predict_ring [made_up_ring] 51]
    list [dict get $predicted charge] [format %.6g [dict get $predicted active]] [format %.6g [dict get $predicted frequency]]
} -result {765.0 137.55 179.804}

test rings-1.3 {the 51-stage quiescent current adds twenty pairs of middle stages, by hand} -body {
    # Stages alternate 1 and 2 nA plus 0.01 nA times the index: 16 + 0.55 = 16.55 nA; the
    # pair 5 and 6 is 2.05 + 1.06 nA, twenty times 62.2 nA: 78.75 nA.
    format %.6g [dict get [::broscil::predict_ring [made_up_ring] 51] quiescent]
} -result 0.07875

test rings-1.4 {the mean-stage formula is not what the prediction takes} -body {
    # 51/11 times the 11 stages would give 5.83069 ns, 4.8 % more than 5.5616 ns.
    expr {abs([dict get [::broscil::predict_ring [made_up_ring] 51] period] / (51.0 / 11.0 * 1.2576) - 1.0) > 0.04}
} -result 1

test rings-1.5 {an odd number of added stages is refused} -body {
    ::broscil::predict_ring [made_up_ring] 50
} -returnCodes error -match glob -result {*add an even number*}

# Build a synthetic ring deck
# Every ring node is a pulse of 10 ns period, 50 ps rising and 100 ps falling edges, its
# first edge delayed as an edge passes the stages and its second a set shift off half a
# period, so that every stage's rise and fall differ. Each stage's supply feeds a
# resistor, so its current is known. The transient runs a period at a time, as a ring's.
proc synthetic_deck {cases near far near_shift far_shift resistors {frozen 0}} {
    set period 10e-9
    set rise 50e-12
    set fall 100e-12
    set start 2e-9
    set count [llength $cases]
    set lines [list "* synthetic ring of known period" ".param vdd=1.2" "vss VSS 0 0"]

    # Draw the reference: rising at the start, falling half a period later
    set reference far_[expr {$count - 1}]
    if {$frozen} {
        lappend lines "v$reference $reference 0 {vdd}"
    } else {
        lappend lines "v$reference $reference 0 pulse(0 {vdd} [expr {$start - $rise / 2}] $rise $fall [expr {$period / 2 - $rise / 2 - $fall / 2}] $period)"
    }

    # Draw the stages' nodes and supplies
    set time $start
    set direction rise
    set index 0
    foreach case $cases near_delay $near far_delay $far near_offset $near_shift far_offset $far_shift resistance $resistors {
        if {[::broscil::rings::inverts $case]} {
            set direction [expr {$direction eq "rise" ? "fall" : "rise"}]
        }
        set near_time [expr {$time + $near_delay * 1e-9}]
        set far_time [expr {$near_time + $far_delay * 1e-9}]
        foreach {name first shift} [list near_$index $near_time $near_offset far_$index $far_time $far_offset] {
            if {$name eq $reference} {
                continue
            }
            lassign [expr {$direction eq "rise" ? [list 0 {{vdd}} $rise $fall] : [list {{vdd}} 0 $fall $rise]}] from to first_edge second_edge
            set width [expr {$period / 2 + $shift * 1e-9 - $first_edge / 2 - $second_edge / 2}]
            lappend lines "v$name $name 0 pulse($from $to [expr {$first - $first_edge / 2}] $first_edge $second_edge $width $period)"
        }
        set time $far_time
        lappend lines "vstage_$index supply_$index 0 {vdd}" "rload_$index supply_$index 0 $resistance"
        incr index
    }

    # Measure as a ring deck does
    lassign [::broscil::rings::quiescent_lines $count] quiescent quiescent_names
    lassign [::broscil::rings::measure_lines $cases 1.2 0.2 0.8] measures names
    set oscillation [::broscil::rings::oscillation_lines $count 1.2 0.001 60.0 0.0 10.0 4]
    lappend lines ".control" "set numdgt=12" "op" {*}$quiescent "save all" {*}$oscillation {*}$measures ".endc" ".end"
    return [list [join $lines \n] [concat $quiescent_names $names]]
}

set cases [::broscil::rings::stage_cases [::broscil::rings::ring_case sg13g2_inv_1] 5]
set near {0.3 0.5 0.4 0.6 0.7}
set far {0.4 0.6 0.5 0.7 0.3}
set near_shift {0.05 -0.1 0.2 0.0 0.1}
set far_shift {0.1 -0.2 0.15 0.05 0.0}
set resistors {12000 24000 6000 8000 48000}
lassign [synthetic_deck $cases $near $far $near_shift $far_shift $resistors] deck expected
set log [run_ngspice [file join $run synthetic] $deck]
set values [::broscil::measure::read_log $log $expected]
set figures [::broscil::ring_figures $values $cases "synthetic"]
puts "rings.test: a synthetic ring of 5 stages, 10 ns period, run in ngspice a period at a time"

test rings-2.1 {the period of a synthetic waveform of 10 ns is 10 ns, and f is 100 MHz} -body {
    list [format %.6f [dict get $figures period]] [format %.6f [dict get $figures frequency]]
} -result {10.000000 100.000000}

test rings-2.2 {each stage's delays come back by its output's edge, by hand} -body {
    # Stage 0's output falls 0.3 + 0.4 ns after the reference rises; half a period on, it
    # rises 0.1 ns later than that, since far_0's second edge is shifted 0.1 ns: 0.8 ns.
    # Stage 1 rises after 1.1 ns and falls after 1.1 - 0.2 - 0.1 = 0.8 ns, and so on.
    lmap stage [dict get $figures stages] {
        list [format %.4f [dict get $stage delay rise]] [format %.4f [dict get $stage delay fall]] \
            [format %.4f [dict get $stage cell_delay rise]] [format %.4f [dict get $stage cell_delay fall]]
    }
} -result {{0.8000 0.7000 0.3500 0.3000} {1.1000 0.8000 0.5000 0.3000} {1.2500 0.9000 0.8000 0.4000} {1.3000 1.2000 0.6000 0.4500} {0.9500 1.0000 0.7500 0.7000}}

test rings-2.3 {each stage's slews come back by its output's edge} -body {
    # Rising edges of 50 ps give 30 ps from 20 to 80 %, falling ones of 100 ps give 60 ps;
    # an inverting stage's output rises on its input's fall.
    lsort -unique [lmap stage [dict get $figures stages] {
        list [format %.4f [dict get $stage input_slew rise]] [format %.4f [dict get $stage input_slew fall]] \
            [format %.4f [dict get $stage near_slew rise]] [format %.4f [dict get $stage far_slew fall]]
    }]
} -result {{0.0600 0.0300 0.0300 0.0600}}

test rings-2.4 {IA is the supplies' known current, and IQ too, by hand} -body {
    # 1.2 V over 12, 24, 6, 8 and 48 kohm: 100 + 50 + 200 + 150 + 25 = 525 uA.
    list [format %.4f [dict get $figures active]] [format %.4f [dict get $figures quiescent]] \
        [format %.3f [dict get [lindex [dict get $figures stages] 2] charge]]
} -result {525.0000 525.0000 2000.000}

test rings-2.5 {the transient stopped a period after the count was met} -body {
    # The fourth rising crossing is at 32 ns; the chunk ends at 40 ns.
    regexp {condition met: stop\s+when time > 4e-08} [::broscil::read_text $log]
} -result 1

test rings-2.6 {a truncated log fails} -body {
    set text [::broscil::read_text $log]
    set cut [file join $run truncated ngspice.log]
    file mkdir [file dirname $cut]
    ::broscil::write_text $cut [string range $text 0 [expr {[string length $text] / 2}]]
    ::broscil::measure::read_log $cut $expected
} -returnCodes error -match glob -result {*is missing*}

test rings-2.7 {a reference node that never rises fails} -body {
    lassign [synthetic_deck $cases $near $far $near_shift $far_shift $resistors 1] frozen frozen_expected
    set frozen_log [run_ngspice [file join $run frozen] $frozen]
    ::broscil::measure::read_log $frozen_log $frozen_expected
} -returnCodes error -match glob -result {ngspice job *}

test rings-2.8 {a walk that skips a crossing fails} -body {
    # Moving the last far end's crossing a period on breaks the walk's return.
    set name walk_[expr {4 * 5 - 1}]_mid
    ::broscil::ring_figures [dict replace $values $name [expr {[dict get $values $name] + 10e-9}]] $cases synthetic
} -returnCodes error -match glob -result {*a crossing was skipped*}

test rings-2.9 {a missing or garbled figure fails} -body {
    list [catch {::broscil::ring_figures [dict remove $values charge_3] $cases synthetic} first] \
        [catch {::broscil::ring_figures [dict replace $values cross_2 garbled] $cases synthetic} second] \
        [string match "*no number for charge_3*" $first] [string match "*no number for cross_2*" $second]
} -result {1 1 1 1}

# Build a real ring of sg13g2_inv_1 on structure 0
set wire [dict create direct 1 net [::broscil::extract::direct_net {sg13g2_inv_1 A Y} {sg13g2_inv_1 A Y}] \
    sections 0 resistance 0.0 capacitance 0.0 elmore 0.0 family none name s00]
set ring_case [dict merge [::broscil::rings::ring_case sg13g2_inv_1] {stages 11}]
set ring_cases [::broscil::rings::stage_cases $ring_case 11]
set pins [dict create]
foreach case [lrange $ring_cases 0 1] {
    foreach edge {rise fall} {
        dict set pins [dict get $case cell] [dict get $case related] $edge \
            [::broscil::reduce::pin_capacitance $library [dict get $case cell] [dict get $case related] $edge]
    }
}
set estimate [::broscil::rings::estimate $library $ring_cases [dict get $wire net] $pins "inv_1 on s00"]
lassign [::broscil::rings::deck $ring_case s00 none $wire $corner $estimate] ring_deck ring_expected
set ring_log [run_ngspice [file join $run inv_1_s00] $ring_deck]
set ring [dict merge [dict create structure s00 cell sg13g2_inv_1 corner typ_1p20V_25C load none estimate $estimate] \
    [::broscil::ring_figures [::broscil::measure::read_log $ring_log $ring_expected] $ring_cases "inv_1 on s00"]]
puts "rings.test: an 11-stage ring of sg13g2_inv_1 on structure 0 at typ_1p20V_25C, [format %.4f [dict get $ring period]] ns"

test rings-3.0 {the operating point is guided to the ring's levels with the enable low} -body {
    # The NAND's output is high, and the ten inverters alternate from it back to high.
    regexp -line {^\.nodeset .*$} $ring_deck line
    string match ".nodeset v(near_0)=1.2 v(far_0)=1.2 v(near_1)=0 v(far_1)=0 v(near_2)=1.2 v(far_2)=1.2 * v(near_10)=1.2 v(far_10)=1.2" $line
} -result 1

test rings-3.1 {the real ring oscillates within the guard of its estimate} -body {
    set ratio [::broscil::rings::check_period [dict get $ring period] [dict get $estimate period] "inv_1 on s00"]
    expr {$ratio > 0.8 && $ratio < 1.25}
} -result 1

test rings-3.2 {its IQ is the Liberty's leakage of each stage's state within 1 %} -body {
    # The NAND at A=1, B=0 and five inverters at each input level.
    set compared [::broscil::rings::leakage $ring $library 1.2]
    expr {abs([dict get $compared error]) < 0.01}
} -result 1

test rings-3.3 {its stages' slews and loads lie inside the tables} -body {
    ::broscil::check_ring_tables [list $ring] $library
} -result {}

test rings-3.4 {an input slew just past the NAND's last slew index fails} -body {
    set last [lindex [dict get [::broscil::libread::table $library sg13g2_nand2_2 Y A cell_rise] index_1] end]
    set stages [dict get $ring stages]
    lset stages 0 [dict replace [lindex $stages 0] input_slew [dict create rise [expr {$last * 1.0001}] fall 0.02]]
    lmap miss [::broscil::check_ring_tables [list [dict replace $ring stages $stages]] $library] {
        list [dict get $miss stage] [dict get $miss edge] [dict get $miss table] [dict get $miss what]
    }
} -result {{0 rise cell_rise slew} {0 rise rise_transition slew}}

test rings-3.5 {the same slew just inside passes} -body {
    set last [lindex [dict get [::broscil::libread::table $library sg13g2_nand2_2 Y A cell_rise] index_1] end]
    set stages [dict get $ring stages]
    lset stages 0 [dict replace [lindex $stages 0] input_slew [dict create rise [expr {$last * 0.9999}] fall 0.02]]
    ::broscil::check_ring_tables [list [dict replace $ring stages $stages]] $library
} -result {}

test rings-3.6 {a total C just below the inverter's first load index fails} -body {
    set first [lindex [dict get [::broscil::libread::table $library sg13g2_inv_1 Y A cell_fall] index_2] 0]
    set loads [dict get $estimate loads]
    lset loads 3 [dict replace [lindex $loads 3] fall [dict create ceff [expr {1e3 * $first}] total [expr {1e3 * $first * 0.9999}]]]
    lmap miss [::broscil::check_ring_tables [list [dict replace $ring estimate [dict replace $estimate loads $loads]]] $library] {
        list [dict get $miss stage] [dict get $miss edge] [dict get $miss what]
    }
} -result {{3 fall total} {3 fall total}}

test rings-3.7 {a ring that does not start fails with its job folder and log} -body {
    # The enable held low: no stage ever moves.
    set held [regsub {venable enable 0 pwl\([^)]*\)} $ring_deck {venable enable 0 0}]
    set held_log [run_ngspice [file join $run held] $held]
    ::broscil::measure::read_log $held_log $ring_expected
} -returnCodes error -match glob -result {ngspice job */held*}

test rings-4.1 {a period just past three times its estimate fails, either way} -body {
    list [catch {::broscil::rings::check_period 3.0003 1.0 slow} slow] [catch {::broscil::rings::check_period 0.3333 1.0 fast} fast] \
        [format %.4f [::broscil::rings::check_period 2.9997 1.0 inside]] [format %.4f [::broscil::rings::check_period 0.33334 1.0 inside]]
} -result {1 1 2.9997 0.3333}

test rings-4.2 {the step is an 800th of the period or a 20th of the fastest transition, whichever is less} -body {
    list [format %.6g [::broscil::rings::step_for 8.0 0.25 1]] [format %.6g [::broscil::rings::step_for 8.0 0.15 1]] \
        [format %.6g [::broscil::rings::step_for 8.0 0.15 2]]
} -result {0.01 0.0075 0.00375}

test rings-4.3 {a step just past a 400th of the period fails} -body {
    list [catch {::broscil::rings::check_step [expr {8.0 / 400 * 1.0001}] 8.0}] [catch {::broscil::rings::check_step [expr {8.0 / 400}] 8.0}]
} -result {1 0}

test rings-4.5 {a ring at 0.45 times its estimate has a step past 1/400 of its measured period and fails} -body {
    # The step is 1/800 of the estimate of 8 ns, 0.01 ns: 1/360 of 3.6 ns, 1/440 of 4.4 ns.
    set step [::broscil::rings::step_for 8.0 1.0 1]
    list [catch {::broscil::rings::check_step $step 3.6 measured fast} message] \
        [string match "*ring fast: a step of 0.01 ns is more than a 400th of the measured period 3.6 ns" $message] \
        [catch {::broscil::rings::check_step $step 4.4 measured slower}]
} -result {1 1 0}

test rings-4.4 {the deck refuses a window whose step is past a 400th} -body {
    set ::broscil::rings::steps_a_period 399
    catch {::broscil::rings::deck $ring_case s00 none $wire $corner {period 1.0 transition 1.0}} message
    set ::broscil::rings::steps_a_period 800
    string match "*more than a 400th*" $message
} -result 1

test rings-5.1 {the worst error is picked in both orders} -body {
    set a [dict create structure s01 f -0.031]
    set b [dict create structure s07 f 0.012]
    list [dict get [::broscil::rings::worst [list $a $b] f] structure] [dict get [::broscil::rings::worst [list $b $a] f] structure]
} -result {s01 s01}

test rings-5.2 {the slowest stage is picked in both orders} -body {
    set ring_a [dict create stages [list [dict create delay {rise 0.05 fall 0.06}] [dict create delay {rise 0.07 fall 0.05}]]]
    set ring_b [dict create stages [list [dict create delay {rise 0.07 fall 0.05}] [dict create delay {rise 0.05 fall 0.06}]]]
    list [lindex [::broscil::rings::slowest_stage $ring_a] 0] [lindex [::broscil::rings::slowest_stage $ring_b] 0]
} -result {1 0}

test rings-5.3 {a garbled figure in the worst pick fails} -body {
    ::broscil::rings::worst [list [dict create f 0.01] [dict create f garbled]] f
} -returnCodes error -match glob -result {*'garbled' is not a number*}

# Write a sample file
proc sample_file {name text} {
    set path [file join $::run $name]
    file mkdir $::run
    ::broscil::write_text $path $text
    return $path
}
set header "# made up\nstructure,cell,corner,load,N,f,IA,IQ\n"
set committed [::broscil::rings::read_sample [sample_file sample.csv "${header}s00,sg13g2_inv_1,typ_1p20V_25C,none,11,1e9,1e-4,1e-9\n"]]
set one [dict create structure s00 cell sg13g2_inv_1 corner typ_1p20V_25C load none count 11 period 1.0 active 100.0 quiescent 0.001]

test rings-6.1 {a ring just inside 0.1 % of the sample passes, one just past fails, either way} -body {
    list [llength [::broscil::rings::compare_sample [list [dict replace $one period 1.00099]] $committed 0.001]] \
        [llength [::broscil::rings::compare_sample [list [dict replace $one period 1.0011]] $committed 0.001]] \
        [llength [::broscil::rings::compare_sample [list [dict replace $one active 99.89]] $committed 0.001]] \
        [llength [::broscil::rings::compare_sample [list [dict replace $one quiescent 0.0010011]] $committed 0.001]]
} -result {0 1 1 1}

test rings-6.2 {a committed ring that was not simulated fails} -body {
    ::broscil::rings::compare_sample [list [dict replace $one structure s01]] $committed 0.001
} -result {{s00 sg13g2_inv_1 typ_1p20V_25C none 11: committed but not simulated}}

test rings-6.3 {a garbled, short, repeated or missing sample file fails} -body {
    list [catch {::broscil::rings::read_sample [sample_file garbled.csv "${header}s00,sg13g2_inv_1,typ_1p20V_25C,none,11,fast,1e-4,1e-9\n"]}] \
        [catch {::broscil::rings::read_sample [sample_file short.csv "${header}s00,sg13g2_inv_1,typ_1p20V_25C,none,11,1e9,1e-4\n"]}] \
        [catch {::broscil::rings::read_sample [sample_file repeated.csv "${header}s00,sg13g2_inv_1,typ_1p20V_25C,none,11,1e9,1e-4,1e-9\ns00,sg13g2_inv_1,typ_1p20V_25C,none,11,1e9,1e-4,1e-9\n"]}] \
        [catch {::broscil::rings::read_sample [sample_file empty.csv $header]}] \
        [catch {::broscil::rings::read_sample [file join $run absent.csv]}]
} -result {1 1 1 1 1}

test rings-7.1 {a wire model other than none on structure 0 fails} -body {
    ::broscil::rings::load_text full $wire
} -returnCodes error -match glob -result {*only load model is none*}

test rings-7.2 {a ring pin with ties in which it moves nothing fails} -body {
    ::broscil::rings::case_of sg13g2_nand2_2 A {B 0}
} -returnCodes error -match glob -result {*is no state in which A moves the output*}

cleanupTests
