# Characterisation rules: settling, edges, step, estimates, refinement and inputs

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Clear the scratch folder
set scratch [file join $test_root build tests rules]
file delete -force $scratch
file mkdir $scratch

# Set up the kit, sg13g2_inv_1 and the variables as the library flow does
setup_characteriser
set corner [::broscil::current_corner]
set case [dict create cell sg13g2_inv_1 output Y related A side {} sense negative]
set window [dict create t0 0.02 first 1.0 second 1.0 step 0.001]

# Set the leakage of both input states
# Window 1 ends with A high, window 2 with A low.
array set ::broscil::char::supply [list [list sg13g2_inv_1 1] 5e-11 [list sg13g2_inv_1 0] 4e-11]
set leakage [dict create 1 5e-11 2 4e-11]

# Return a window's supply reading for a current over its leakage
# ngspice reads the supply's draw as a negative current.
proc drawn {edge current} {
    return [expr {-([dict get $::leakage $edge] + $current)}]
}

# Build one run's measurements
# Edge 1's output falls from 0.12 ns, edge 2's rises from 1.13 ns; window 1's supply peaks
# 100 uA over leakage, window 2's 80 uA, and both end at leakage. Changes replace measures.
proc raw {{changes {}}} {
    set base [dict create \
        input_1 1.0e-10 output_1 1.2e-10 delay_1 2.0e-11 transition_1 2.0e-11 level_1 0.0 \
        supply_1 [expr {-(1e-14 + 5e-11 * 1e-9)}] \
        settled_1 [drawn 1 0] peak_1 [drawn 1 1e-4] \
        input_2 1.1e-9 output_2 1.13e-9 delay_2 3.0e-11 transition_2 2.0e-11 level_2 1.2 \
        supply_2 [expr {-(1.2e-14 + 4e-11 * 1e-9)}] \
        settled_2 [drawn 2 0] peak_2 [drawn 2 8e-5]]
    return [dict merge $base $changes]
}

# Turn one run's measurements into figures
proc figures {changes} {
    return [::broscil::char::figures $::case $::corner 0.02 0.001 $::window [raw $changes]]
}

# Return the error code of a failed run
proc refusal {changes} {
    if {![catch {figures $changes} message options]} {
        return passed
    }
    return [dict get $options -errorcode]
}

puts "rules.test: settling against 1 % of the larger peak, 1 uA with peaks of 100 and 80 uA"

test settle-1.1 {window 1 just inside 1 % of the peak passes} -body {
    dict exists [figures [list settled_1 [drawn 1 0.99e-6]]] delay_fall
} -result 1

test settle-1.2 {window 1 just past 1 % of the peak fails} -body {
    refusal [list settled_1 [drawn 1 1.01e-6]]
} -result {BROSCIL SETTLE 1}

test settle-1.3 {window 2 just inside 1 % of the peak passes} -body {
    dict exists [figures [list settled_2 [drawn 2 0.99e-6]]] delay_rise
} -result 1

test settle-1.4 {window 2 just past 1 % of the peak fails} -body {
    refusal [list settled_2 [drawn 2 1.01e-6]]
} -result {BROSCIL SETTLE 2}

test settle-1.5 {window 2 is held to the larger peak, window 1's} -body {
    # 0.9 uA is 1.125 % of window 2's own 80 uA peak, but 0.9 % of window 1's
    dict exists [figures [list settled_2 [drawn 2 0.9e-6]]] delay_rise
} -result 1

test settle-1.6 {window 1 is held to the larger peak, window 2's} -body {
    # peaks swapped: 0.9 uA is past 1 % of window 1's 80 uA, inside 1 % of window 2's 100 uA
    dict exists [figures [list peak_1 [drawn 1 8e-5] peak_2 [drawn 2 1e-4] settled_1 [drawn 1 0.9e-6]]] delay_fall
} -result 1

test settle-1.7 {with the peaks swapped, window 1 just past 1 % of window 2's peak fails} -body {
    refusal [list peak_1 [drawn 1 8e-5] peak_2 [drawn 2 1e-4] settled_1 [drawn 1 1.01e-6]]
} -result {BROSCIL SETTLE 1}

test settle-1.8 {the message gives the share and the peak} -body {
    figures [list settled_1 [drawn 1 2e-6]]
} -returnCodes error -match glob -result {*window 1 ends with the supply * (2 % of the point's peak 0.0001 A over leakage)}

test settle-2.1 {no supply current above leakage in either window fails} -body {
    figures [list peak_1 [drawn 1 0] peak_2 [drawn 2 0]]
} -returnCodes error -match glob -result {*neither window draws supply current above leakage}

test settle-2.2 {peaks under leakage in both windows fail} -body {
    figures [list peak_1 [drawn 1 -1e-12] peak_2 [drawn 2 -1e-12]]
} -returnCodes error -match glob -result {*neither window draws supply current above leakage}

test settle-2.3 {a window with no draw passes when window 1 draws} -body {
    dict exists [figures [list peak_2 [drawn 2 0]]] delay_rise
} -result 1

test settle-2.4 {a window with no draw passes when window 2 draws} -body {
    dict exists [figures [list peak_1 [drawn 1 0]]] delay_fall
} -result 1

test settle-2.5 {a missing peak_1 fails} -body {
    ::broscil::char::figures $case $corner 0.02 0.001 $window [dict remove [raw] peak_1]
} -returnCodes error -match glob -result {*peak_1*}

test settle-2.6 {a garbled peak_2 fails} -body {
    figures {peak_2 failed}
} -returnCodes error -match glob -result *

puts "rules.test: negative delays, early outputs and transitions; edge 2 starts at 1.02 ns"

test edge-1.1 {a negative delay on edge 1 passes} -body {
    # the output falls through 50 % at 0.05 ns, 0.05 ns before the input's 0.1 ns
    dict get [figures {output_1 0.5e-10 delay_1 -0.5e-10}] delay_fall
} -match near -result {-0.05 1e-9}

test edge-1.2 {a negative delay on edge 2 passes} -body {
    dict get [figures {output_2 1.05e-9 delay_2 -0.5e-10}] delay_rise
} -match near -result {-0.05 1e-9}

test edge-1.3 {edge 1's output 1 ps before t0 fails} -body {
    figures {output_1 0.019e-9}
} -returnCodes error -match glob -result {*the fall output crosses 0.001 ns before its input edge starts}

test edge-1.4 {edge 1's output 1 ps after t0 passes} -body {
    dict get [figures {output_1 0.021e-9 delay_1 -0.079e-9}] delay_fall
} -match near -result {-0.079 1e-9}

test edge-1.5 {edge 2's output 1 ps before t0 plus first fails} -body {
    figures {output_2 1.019e-9}
} -returnCodes error -match glob -result {*the rise output crosses 0.001 ns before its input edge starts}

test edge-1.6 {edge 2's output 1 ps after t0 plus first passes} -body {
    dict get [figures {output_2 1.021e-9 delay_2 -0.079e-9}] delay_rise
} -match near -result {-0.079 1e-9}

test edge-2.1 {a zero transition on edge 1 fails} -body {
    figures {transition_1 0.0}
} -returnCodes error -match glob -result {*fall transition 0.0 ns must be positive}

test edge-2.2 {a zero transition on edge 2 fails} -body {
    figures {transition_2 0.0}
} -returnCodes error -match glob -result {*rise transition 0.0 ns must be positive}

test edge-2.3 {a backward transition on edge 1 fails} -body {
    figures {transition_1 -2.0e-11}
} -returnCodes error -match glob -result {*fall transition * ns must be positive}

test edge-2.4 {a 1 fs transition on edge 2 passes} -body {
    dict get [figures {transition_2 1.0e-15}] transition_rise
} -match near -result {1e-6 1e-6}

puts "rules.test: each output at its rail at its window's end, within 1 % of 1.2 V"

test level-1.1 {edge 1's falling output 13 mV above ground fails and doubles window 1} -body {
    refusal {level_1 0.013}
} -result {BROSCIL SETTLE 1}

test level-1.2 {edge 1's falling output 11 mV above ground passes} -body {
    dict exists [figures {level_1 0.011}] delay_fall
} -result 1

test level-1.3 {edge 2's rising output 13 mV under the supply fails and doubles window 2} -body {
    refusal {level_2 1.187}
} -result {BROSCIL SETTLE 2}

test level-1.4 {edge 2's rising output 11 mV under the supply passes} -body {
    dict exists [figures {level_2 1.189}] delay_rise
} -result 1

test level-1.6 {edge 1's output short of its rail and edge 2's supply unsettled double both windows} -body {
    refusal [list level_1 0.013 settled_2 [drawn 2 1.01e-6]]
} -result {BROSCIL SETTLE {1 2}}

test level-1.7 {an output short of its rail and an unsettled supply on one edge name both} -body {
    catch {figures [list level_1 0.013 settled_1 [drawn 1 1.01e-6]]} message options
    list [dict get $options -errorcode] [regexp {output at 0.013 V.*; window 1 ends with the supply} $message]
} -result {{BROSCIL SETTLE 1} 1}

test level-1.5 {a missing level fails} -body {
    ::broscil::char::figures $case $corner 0.02 0.001 $window [dict remove [raw] level_2]
} -returnCodes error -match glob -result {*level_2*}

# Set a straight ramp that lasts 2.5 slews
# Window and step tests read this shape; the arc decks further on read broscil_gate.
set gate_waveform [::broscil::driver_waveform]
::broscil::set_driver_waveform rules_ramp -shares {0 0.2 0.8 1} -times {0 0.5 1.5 2.5}

# Set an estimate whose output edges do not change with slew
# Rise 0.03 ns, fall 0.06 ns at 1 ps and at 5 ns input slews.
set step_case [dict create cell step_cell related A output Y side {} sense negative]
set step_entry [dict create transition_rise {0.03 0.03} transition_fall {0.06 0.06} delay_rise {0.02 0.02} delay_fall {0.02 0.02}]
set ::broscil::char::estimates($step_case) [dict create loads {0.001 0.3} slews [list \
    [dict merge $step_entry {slew 0.001}] [dict merge $step_entry {slew 5.0}]]]

puts "rules.test: the step from the faster output edge, 0.03 ns over 0.6 over 50"

test step-1.1 {the faster output edge sets the step, rise faster} -body {
    ::broscil::char::step 0.03 0.06
} -match near -result {0.001 1e-9}

test step-1.2 {the faster output edge sets the step, fall faster} -body {
    ::broscil::char::step 0.06 0.03
} -match near -result {0.001 1e-9}

test step-1.3 {an input slower than both outputs leaves the step} -body {
    dict get [::broscil::char::window $step_case 5.0 0.1] step
} -match near -result {0.001 1e-9}

test step-1.4 {an input faster than both outputs leaves the step} -body {
    dict get [::broscil::char::window $step_case 0.002 0.1] step
} -match near -result {0.001 1e-9}

test step-1.5 {a garbled output slew fails} -body {
    ::broscil::char::step 0.03 fast
} -returnCodes error -match glob -result {step: the output slews 0.03 and fast ns must be positive numbers}

test step-1.6 {a zero output slew fails} -body {
    ::broscil::char::step 0 0.06
} -returnCodes error -match glob -result {step: the output slews 0 and 0.06 ns must be positive numbers}

test step-1.7 {a missing output slew fails} -body {
    ::broscil::char::step 0.03
} -returnCodes error -match glob -result {wrong # args*}

# Build an estimate whose corners all differ
# Loads 0.001 and 0.301 pF, slews 0.01, 0.1 and 1 ns. At the first load the hundredths
# digit names the slew and the thousandths the figure; the last load adds 0.1 a figure.
set estimate_case [dict create cell estimate_cell related A output Y side {} sense negative]
set entries {}
foreach slew {0.01 0.1 1.0} hundredth {1 2 3} {
    set entry [dict create slew $slew]
    foreach name {transition_rise transition_fall delay_rise delay_fall} thousandth {1 2 3 4} {
        set low 0.0$hundredth$thousandth
        dict set entry $name [list $low [expr {$low + 0.1 * $thousandth}]]
    }
    lappend entries $entry
}
set ::broscil::char::estimates($estimate_case) [dict create loads {0.001 0.301} slews $entries]

puts "rules.test: estimates at 0.01, 0.1 and 1 ns, 0.001 and 0.301 pF"

test estimated-1.1 {a slew between two estimate slews reads the lower, a quarter along in load} -body {
    # slew 0.05 ns reads 0.01 ns's entry: 0.011 + 0.25 * 0.1
    ::broscil::char::estimated $estimate_case 0.05 0.076 transition_rise
} -match near -result {0.036 1e-9}

test estimated-1.2 {a slew just under an estimate slew reads the one below} -body {
    # 0.0999 ns reads 0.01 ns's delay_fall: 0.014 + 0.25 * 0.4
    ::broscil::char::estimated $estimate_case 0.0999 0.076 delay_fall
} -match near -result {0.114 1e-9}

test estimated-1.3 {a slew just over an estimate slew reads that slew} -body {
    # 0.1001 ns reads 0.1 ns's delay_fall: 0.024 + 0.25 * 0.4
    ::broscil::char::estimated $estimate_case 0.1001 0.076 delay_fall
} -match near -result {0.124 1e-9}

test estimated-1.4 {the last estimate slew at the last load} -body {
    # 0.032 + 0.2
    ::broscil::char::estimated $estimate_case 1.0 0.301 transition_fall
} -match near -result {0.232 1e-9}

test estimated-1.5 {a slew past the last reads the last, at the first load} -body {
    ::broscil::char::estimated $estimate_case 3.0 0.001 delay_rise
} -match near -result {0.033 1e-9}

test estimated-1.6 {the first estimate slew at the first load} -body {
    ::broscil::char::estimated $estimate_case 0.01 0.001 delay_rise
} -match near -result {0.013 1e-9}

test estimated-1.7 {a load just past the range fails} -body {
    ::broscil::char::estimated $estimate_case 0.1 0.3011 delay_rise
} -returnCodes error -match glob -result {window: load 0.3011 pF lies outside the estimate's 0.001 to 0.301 pF}

test estimated-1.8 {a load just under the range fails} -body {
    ::broscil::char::estimated $estimate_case 0.1 0.00099 delay_rise
} -returnCodes error -match glob -result {window: load 0.00099 pF lies outside the estimate's 0.001 to 0.301 pF}

test estimated-1.9 {a slew just below the first fails} -body {
    ::broscil::char::estimated $estimate_case 0.00999 0.1 delay_rise
} -returnCodes error -match glob -result {window: slew 0.00999 ns lies below the estimate's 0.01 ns}

test estimated-1.10 {a case with no estimate fails} -body {
    ::broscil::char::estimated [dict replace $estimate_case side {B 1}] 0.1 0.1 delay_rise
} -returnCodes error -match glob -result {window: no estimate of estimate_cell A {B 1}; char::estimate runs first}

test estimated-1.11 {a garbled slew fails} -body {
    ::broscil::char::estimated $estimate_case fast 0.1 delay_rise
} -returnCodes error -match glob -result *

test estimated-1.12 {an infinite slew fails} -body {
    # is_number refuses inf as no figure may be infinite
    ::broscil::char::estimated $estimate_case Inf 0.1 delay_rise
} -returnCodes error -match glob -result *

test estimated-1.13 {an estimate listed by falling slew fails} -body {
    # Read in falling order, 0.5 ns would take the smallest entry; the order is refused.
    set reversed [dict create loads {0.001 0.301} slews [lreverse $entries]]
    set ::broscil::char::estimates([dict replace $estimate_case side {B 0}]) $reversed
    ::broscil::char::estimated [dict replace $estimate_case side {B 0}] 0.5 0.076 transition_rise
} -returnCodes error -match glob -result {*slews of * must rise*}

test estimated-1.14 {an unknown figure fails} -body {
    ::broscil::char::estimated $estimate_case 0.1 0.1 energy_rise
} -returnCodes error -match glob -result *energy_rise*

test window-2.1 {a negative estimated delay counts as zero in the window} -body {
    set early [dict create cell early_cell related A output Y side {} sense negative]
    set ::broscil::char::estimates($early) [dict create loads {0.001 0.3} slews [list [dict create slew 0.01 \
        transition_rise {0.02 0.02} transition_fall {0.04 0.04} delay_rise {-0.01 -0.01} delay_fall {-0.02 -0.02}]]]
    dict get [::broscil::char::window $early 0.1 0.1] first
} -match near -result [list [expr {0.25 + 10 * 0.04 / log(4.0)}] 1e-9]

# Restore the gate waveform for the decks
::broscil::set_driver_waveform [dict get $gate_waveform name] -shares [dict get $gate_waveform shares] \
    -times [dict get $gate_waveform times] -source [dict get $gate_waveform source]

puts "rules.test: geometric midpoints and point caps"

test middle-1.1 {the midpoint of 1 and 100 is 10} -body {
    ::broscil::char::middle 1 100
} -result 10

test middle-1.2 {the midpoint of 0.001 and 0.1 is 0.01} -body {
    ::broscil::char::middle 0.001 0.1
} -result 0.01

test middle-1.3 {a falling interval fails} -body {
    ::broscil::char::middle 0.1 0.001
} -returnCodes error -result {refinement: the interval 0.1 to 0.001 must be positive and rising}

test middle-1.4 {an interval of one value fails} -body {
    ::broscil::char::middle 0.1 0.1
} -returnCodes error -result {refinement: the interval 0.1 to 0.1 must be positive and rising}

test middle-1.5 {an interval from zero fails} -body {
    ::broscil::char::middle 0 0.1
} -returnCodes error -result {refinement: the interval 0 to 0.1 must be positive and rising}

test middle-1.6 {a garbled end fails} -body {
    ::broscil::char::middle 0.001 high
} -returnCodes error -result {refinement: the interval 0.001 to high must be positive and rising}

test cap-1.1 {three decades give 18 points} -body {
    ::broscil::char::point_cap {0.001 0.01 1.0} 6 14
} -result 18

test cap-1.2 {just past three decades still gives 18 points} -body {
    # 6 * 3.0001 is 18.0006 points
    ::broscil::char::point_cap [list 1.0 [expr {10 ** 3.0001}]] 6 14
} -result 18

test cap-1.3 {just under three decades gives 17 points} -body {
    # 6 * 2.9999 is 17.9994 points
    ::broscil::char::point_cap [list 1.0 [expr {10 ** 2.9999}]] 6 14
} -result 17

test cap-1.4 {two and a half decades give 15, over the least} -body {
    ::broscil::char::point_cap [list 1.0 [expr {10 ** 2.5}]] 6 14
} -result 15

test cap-1.5 {just under two and a half decades gives 14} -body {
    ::broscil::char::point_cap [list 1.0 [expr {10 ** 2.4999}]] 6 14
} -result 14

test cap-1.6 {two decades give 12 points, lifted to the least of 14} -body {
    ::broscil::char::point_cap {0.01 1.0} 6 14
} -result 14

test cap-1.7 {a falling index fails} -body {
    ::broscil::char::point_cap {1.0 0.01} 6 14
} -returnCodes error -result {point cap: the index '1.0 0.01' must rise from a positive value}

test cap-1.8 {an index of one value fails} -body {
    ::broscil::char::point_cap {0.01} 6 14
} -returnCodes error -result {point cap: the index '0.01' must rise from a positive value}

test cap-1.9 {a garbled index fails} -body {
    ::broscil::char::point_cap {0.01 lots} 6 14
} -returnCodes error -result {point cap: the index '0.01 lots' must rise from a positive value}

# Build a step halving's figures
# Every figure is the value given, with changes on top.
proc halving_figures {value {changes {}}} {
    set figures [dict create]
    foreach name {delay_rise delay_fall transition_rise transition_fall} {
        dict set figures $name $value
    }
    return [dict merge $figures $changes]
}

# Judge a halving and round its figures
proc judged {full halved} {
    set judged [::broscil::char::judge_halving $full $halved]
    return [list [dict get $judged figure] [format %.4g [dict get $judged move_ps]] \
        [format %.4g [dict get $judged share]] [dict get $judged pass]]
}

puts "rules.test: step halving within the larger of 0.2 % and 0.1 ps"

test halve-1.1 {a move just inside 0.2 % of 1 ns passes} -body {
    judged [halving_figures 1.0] [halving_figures 1.0 {delay_rise 1.00199}]
} -result {delay_rise 1.99 0.995 1}

test halve-1.2 {a move just past 0.2 % of 1 ns fails} -body {
    judged [halving_figures 1.0] [halving_figures 1.0 {delay_rise 1.00201}]
} -result {delay_rise 2.01 1.005 0}

test halve-1.3 {a move just inside 0.1 ps at 20 ps passes} -body {
    # 0.2 % of 20 ps is 0.04 ps, so 0.1 ps is the bound
    judged [halving_figures 0.02] [halving_figures 0.02 {transition_fall 0.020099}]
} -result {transition_fall 0.099 0.99 1}

test halve-1.4 {a move just past 0.1 ps at 20 ps fails} -body {
    judged [halving_figures 0.02] [halving_figures 0.02 {transition_fall 0.020101}]
} -result {transition_fall 0.101 1.01 0}

test halve-1.5 {the worst share is kept, the worst figure first} -body {
    # delay_rise moves 0.09 ps of 0.1 ps; transition_fall moves 1.5 ps of 2 ps, a larger move
    # but a smaller share
    judged [halving_figures 0.02 {transition_fall 1.0}] [halving_figures 0.02 {delay_rise 0.02009 transition_fall 1.0015}]
} -result {delay_rise 0.09 0.9 1}

test halve-1.6 {the worst share is kept, the worst figure last} -body {
    judged [halving_figures 0.02 {delay_rise 1.0}] [halving_figures 0.02 {delay_rise 1.0015 transition_fall 0.02009}]
} -result {transition_fall 0.09 0.9 1}

test halve-1.7 {a backward move is signed and judged by its size} -body {
    judged [halving_figures 1.0] [halving_figures 1.0 {delay_fall 0.99799}]
} -result {delay_fall -2.01 1.005 0}

test halve-1.8 {a missing figure fails} -body {
    ::broscil::char::judge_halving [halving_figures 1.0] [dict remove [halving_figures 1.0] transition_rise]
} -returnCodes error -result {step halving: no number for transition_rise}

test halve-1.9 {a garbled figure fails} -body {
    ::broscil::char::judge_halving [halving_figures 1.0 {delay_fall nan}] [halving_figures 1.0]
} -returnCodes error -result {step halving: no number for delay_fall}

# Build an arc deck at slow_1p08V_125C
set run [file join $scratch decks]
::broscil::set_operating_condition slow_1p08V_125C -process ss -voltage 1.08 -temperature 125
set slow [::broscil::current_corner]
set slow_job [::broscil::char::arc_job $case $slow 0.0966 0.0234 $window $run]
set slow_deck [::broscil::read_text [file join [dict get $slow_job folder] deck.sp]]
puts "rules.test: arc deck of sg13g2_inv_1 at slow_1p08V_125C in [dict get $slow_job folder]"

test deck-1.1 {the slow deck carries .temp 125} -body {
    regexp -line -all {^\.temp\s+125$} $slow_deck
} -result 1

test deck-1.2 {the slow deck loads the ss models} -body {
    regexp -line -all {^\.lib cornerMOSlv\.lib mos_ss$} $slow_deck
} -result 1

test deck-1.3 {the slow deck sets 1.08 V} -body {
    regexp -line -all {^\.param vdd=1\.08 } $slow_deck
} -result 1

test deck-1.4 {the slow deck tightens gear integration} -body {
    regexp -line -all {^\.options method=gear trtol=1 reltol=1e-5$} $slow_deck
} -result 1

test deck-1.5 {the slow deck measures each window's peak over that window} -body {
    regexp -line -all -inline {^\.meas tran peak_\d .*$} $slow_deck
} -result {{.meas tran peak_1 min i(vdd) from=2.000000e-11 to=1.020000e-09} {.meas tran peak_2 min i(vdd) from=1.020000e-09 to=2.020000e-09}}

test deck-1.6 {a deck at the typical corner differs in the corner's lines and the thresholds alone} -body {
    # the measures' thresholds and the source's levels are shares of the supply, so they move too
    set typical_deck [::broscil::decks::arc $case $corner 0.0966 0.0234 $window]
    set differ {}
    foreach slow_line [split $slow_deck \n] typical_line [split $typical_deck \n] {
        if {$slow_line ne $typical_line && ![regexp {^(\.meas tran \w+ (when|trig) v\(|vrelated )} $typical_line]} {
            lappend differ $typical_line
        }
    }
    set differ
} -result {{.lib cornerMOSlv.lib mos_tt} {.temp 25} {.param vdd=1.2 slew=9.660000e-11 load=2.340000e-14}}

# Run the slow deck and the typical one
# Leakage is kept by cell and state alone, so each corner's is measured before its point.
::broscil::char::leakage {sg13g2_inv_1} $slow $run 2 "rules slow leakage"
set slow_raw [dict get [::broscil::jobs::run [list $slow_job] -workers 1 -label "rules slow point"] [dict get $slow_job key]]
set slow_figures [::broscil::char::figures $case $slow 0.0966 0.0234 $window $slow_raw]
::broscil::char::leakage {sg13g2_inv_1} $corner $run 2 "rules typical leakage"
set typical_job [::broscil::char::arc_job $case $corner 0.0966 0.0234 $window $run]
set typical_raw [dict get [::broscil::jobs::run [list $typical_job] -workers 1 -label "rules typical point"] [dict get $typical_job key]]
set typical_figures [::broscil::char::figures $case $corner 0.0966 0.0234 $window $typical_raw]
puts "rules.test: falling delay [format %.4g [dict get $slow_figures delay_fall]] ns at slow_1p08V_125C, [format %.4g [dict get $typical_figures delay_fall]] ns at typ_1p20V_25C"

test deck-1.7 {the slow deck runs and its inverter falls more slowly} -body {
    expr {[dict get $slow_figures delay_fall] > 1.1 * [dict get $typical_figures delay_fall]}
} -result 1

# Write grids files
proc grids_file {name text} {
    return [::broscil::write_text [file join $::scratch $name] $text]
}

puts "rules.test: grids files"

test grids-1.1 {a file of two grids reads two} -body {
    ::broscil::read_grids [grids_file two.tcl "# two grids\nset_grid typ sg13g2_inv_1 Y A -index_1 {0.01 0.1} -index_2 {0.001 0.01}\nset_grid typ sg13g2_nand2_1 Y A -index_1 {0.01 0.1} -index_2 {0.001 0.01}\n"]
} -result 2

test grids-1.2 {a garbled line fails} -body {
    ::broscil::read_grids [grids_file garbled.tcl "set_grid typ sg13g2_inv_1 Y A -index_1 {0.01 0.1} -index_2 {0.001 0.01}\nset_grid typ sg13g2_nand2_1 Y A -index_1 {0.01 0.1}\n"]
} -returnCodes error -match glob -result {read_grids: * line 2 is not a set_grid line: *}

test grids-1.3 {a falling index fails} -body {
    ::broscil::read_grids [grids_file falling.tcl "set_grid typ sg13g2_inv_1 Y A -index_1 {0.1 0.01} -index_2 {0.001 0.01}\n"]
} -returnCodes error -match glob -result {read_grids: * line 1 index_1 must ascend, '0.01' follows '0.1'}

test grids-1.4 {a repeated grid fails} -body {
    ::broscil::read_grids [grids_file repeated.tcl "set_grid typ sg13g2_inv_1 Y A -index_1 {0.01 0.1} -index_2 {0.001 0.01}\n\nset_grid typ sg13g2_inv_1 Y A -index_1 {0.01 0.2} -index_2 {0.001 0.01}\n"]
} -returnCodes error -match glob -result {read_grids: * line 3 repeats the grid of typ/sg13g2_inv_1/Y/A from line 1}

test grids-1.5 {an empty file fails} -body {
    ::broscil::read_grids [grids_file empty.tcl ""]
} -returnCodes error -match glob -result {read_grids: * holds no grid}

test grids-1.6 {a missing file fails} -body {
    ::broscil::read_grids [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {cannot read *absent.tcl}

puts "rules.test: a made-up kit"

test kit-2.1 {the made-up kit nokit fails} -body {
    ::broscil::load_kit nokit
} -returnCodes error -match glob -result {load_kit: kit nokit not found: */nokit is not a folder}

cleanupTests
