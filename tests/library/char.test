# Characteriser: settled windows and points keyed by their jobs

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

setup_characteriser
set case [dict create cell sg13g2_inv_1 output Y related A side {} sense negative]
set corner [::broscil::current_corner]
set window [dict create t0 0.02 first 1.0 second 1.0 step 0.001]

# Set the leakage of both input states
array set ::broscil::char::supply [list [list sg13g2_inv_1 1] 5e-11 [list sg13g2_inv_1 0] 4e-11]

# Build one run's measurements
# Edge 1 charges 10 fC, edge 2 12 fC, each over a 1 ns window. Window 1's supply peaks
# 100 uA over leakage and window 2's 80 uA; the excess current at the end of each window
# is given in A.
proc raw {excess_1 excess_2} {
    dict create input_1 1.0e-10 output_1 1.2e-10 delay_1 2.0e-11 transition_1 2.0e-11 level_1 0.0 \
        supply_1 [expr {-(1e-14 + 5e-11 * 1e-9)}] settled_1 [expr {-(5e-11 + $excess_1)}] \
        peak_1 [expr {-(5e-11 + 1e-4)}] \
        input_2 1.1e-9 output_2 1.13e-9 delay_2 3.0e-11 transition_2 2.0e-11 level_2 1.2 \
        supply_2 [expr {-(1.2e-14 + 4e-11 * 1e-9)}] settled_2 [expr {-(4e-11 + $excess_2)}] \
        peak_2 [expr {-(4e-11 + 8e-5)}]
}

# Find the excess current at the settling bound
# The excess at each window's end must stay under 1 % of the larger peak over leakage,
# window 1's 100 uA, on both windows.
set bound [expr {0.01 * 1e-4}]
puts "char.test: settling bound [format %.4g $bound] A above leakage on both windows"

test char-1.1 {a window back at leakage passes} -body {
    dict get [::broscil::char::figures $case $corner 0.02 0.001 $window [raw 0 0]] delay_fall
} -match near -result {0.02 1e-9}

test char-1.2 {the first window just past the bound fails, now 1 % of the peak current, not of the charge} -body {
    ::broscil::char::figures $case $corner 0.02 0.001 $window [raw [expr {1.01 * $bound}] 0]
} -returnCodes error -match glob -result {*window 1 ends with the supply*}

test char-1.3 {the second window just past the bound fails, now 1 % of the larger peak, not of its charge} -body {
    ::broscil::char::figures $case $corner 0.02 0.001 $window [raw 0 [expr {1.01 * $bound}]]
} -returnCodes error -match glob -result {*window 2 ends with the supply*}

test char-1.4 {both windows just inside the bound pass} -body {
    dict exists [::broscil::char::figures $case $corner 0.02 0.001 $window \
        [raw [expr {0.99 * $bound}] [expr {0.99 * $bound}]]] energy_rise
} -result 1

test char-1.5 {a supply below leakage by more than the bound fails too} -body {
    ::broscil::char::figures $case $corner 0.02 0.001 $window [raw [expr {-1.01 * $bound}] 0]
} -returnCodes error -match glob -result {*window 1 ends*}

test char-1.6 {an unsettled window fails with the settling error code, naming its window} -body {
    catch {::broscil::char::figures $case $corner 0.02 0.001 $window [raw [expr {2 * $bound}] 0]} - options
    dict get $options -errorcode
} -result {BROSCIL SETTLE 1}

test char-1.6b {both unsettled windows are named} -body {
    catch {::broscil::char::figures $case $corner 0.02 0.001 $window [raw [expr {2 * $bound}] [expr {2 * $bound}]]} - options
    dict get $options -errorcode
} -result {BROSCIL SETTLE {1 2}}

test char-1.7 {only the window that did not settle is doubled} -body {
    ::broscil::char::longer $window 2
} -result {t0 0.02 first 1.0 second 2.0 step 0.001}

test char-1.8 {both windows are doubled when neither settled} -body {
    ::broscil::char::longer $window {1 2}
} -result {t0 0.02 first 2.0 second 2.0 step 0.001}

# Build one capacitance run's measures
# v(charge) is in pC. By the output's crossing the pin has taken 4.2 fC over 1.05 V rising
# and given back 3.6 fC over 0.96 V falling; between the slew thresholds 3.6 and 3.5 fC;
# over the whole edges 4.8 and 4.2 fC. Change maps measures to values.
proc capacitance_raw {{change {}}} {
    set raw [dict create output_1 0.0044 held_1 1.05 lower_1 0.0010 upper_1 0.0046 start_1 0.0002 end_1 0.0050 pin_1 1.2 level_1 0.0 \
        output_2 0.0014 held_2 0.24 upper_2 0.0048 lower_2 0.0013 start_2 0.0050 end_2 0.0008 pin_2 0.0 level_2 1.2]
    return [dict merge $raw $change]
}
set settled_bound [expr {0.01 * 1.2}]

test char-1.9 {pin capacitance is each edge's charge by the output's crossing, over the pin's swing by then} -body {
    set figures [::broscil::char::capacitance_figures $case $corner [capacitance_raw]]
    list [format %.4g [dict get $figures rise]] [format %.4g [dict get $figures fall]]
} -result {0.004 0.00375}

test char-1.17 {the slew window's figure is each edge's charge between 20 and 80 %, over 0.72 V} -body {
    set figures [::broscil::char::capacitance_figures $case $corner [capacitance_raw]]
    list [format %.4g [dict get $figures slew_rise]] [format %.4g [dict get $figures slew_fall]]
} -result {0.005 0.004861}

test char-1.18 {an output that crosses before the pin has moved fails on either edge, and one just after passes} -body {
    list [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw {held_1 0.0}]} message] \
        [string match "*crosses its delay threshold in window 1 before the pin has moved" $message] \
        [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw {held_2 1.2}]} message] \
        [string match "*crosses its delay threshold in window 2 before the pin has moved" $message] \
        [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw {held_1 0.001 held_2 1.199}]}]
} -result {1 1 1 1 0}

test char-1.11 {the whole edge's capacitance is its charge over 1.2 V} -body {
    set figures [::broscil::char::capacitance_figures $case $corner [capacitance_raw]]
    list [format %.4g [dict get $figures swing_rise]] [format %.4g [dict get $figures swing_fall]]
} -result {0.004 0.0035}

test char-1.13 {a pin just short of its rail at a window's end fails, and just inside passes} -body {
    list [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw [list pin_1 [expr {1.2 - 1.01 * $settled_bound}]]]} message] \
        [string match "*capacitance window 1 ends with the pin at*" $message] \
        [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw [list pin_2 [expr {0.99 * $settled_bound}]]]}]
} -result {1 1 0}

test char-1.14 {an output short of its rail fails, on either window} -body {
    list [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw [list level_2 [expr {1.2 - 1.01 * $settled_bound}]]]} message] \
        [string match "*capacitance window 2 ends with the output at*" $message]
} -result {1 1}

test char-1.15 {a charge that runs the wrong way fails, by the output's crossing and in the slew window} -body {
    list [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw {output_1 0.0001}]} message] \
        [string match "*pin capacitance rise is * pF, not positive" $message] \
        [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw {upper_1 0.0005}]} message] \
        [string match "*pin capacitance slew_rise is * pF, not positive" $message]
} -result {1 1 1 1}

test char-1.16 {a missing or garbled capacitance measure fails} -body {
    list [catch {::broscil::char::capacitance_figures $case $corner [dict remove [capacitance_raw] end_2]} missing] \
        [string match "*has no number for end_2" $missing] \
        [catch {::broscil::char::capacitance_figures $case $corner [capacitance_raw {lower_1 0.00x}]} garbled] \
        [string match "*has no number for lower_1" $garbled] \
        [catch {::broscil::char::capacitance_figures $case $corner [dict remove [capacitance_raw] held_2]} missing] \
        [string match "*has no number for held_2" $missing]
} -result {1 1 1 1 1 1}

test char-1.12 {a window that never settles stops after four doublings} -body {
    # Every run of sg13g2_inv_1 is refused by a bound no supply can meet; the window is
    # doubled four times, then the step stops.
    ::broscil::set_var settle_share 1e-12
    set status [catch {::broscil::char::run_requests [list [list $case 0.0186 0.001 \
        [dict create t0 0.02 first 0.3 second 0.3 step 0.0005]]] $corner [file join $test_root build tests char_settle] 2 "test settle"} message]
    ::broscil::set_var settle_share 0.01
    list $status [string match "*window 1 ends with the *after 4 doublings of the window*" $message]
} -result {1 1}

test char-1.10 {a missing measure fails} -body {
    ::broscil::char::figures $case $corner 0.02 0.001 $window [dict remove [raw 0 0] settled_2]
} -returnCodes error -match glob -result {*settled_2*}

test char-1.10b {a missing peak measure fails} -body {
    ::broscil::char::figures $case $corner 0.02 0.001 $window [dict remove [raw 0 0] peak_2]
} -returnCodes error -match glob -result {*peak_2*}

# Characterise one small grid twice, the corner redefined at 125 C in between
# The points must come from new jobs, not from the first corner's.
set run [file join $test_root build tests char]
set grids [file join $run grids.tcl]
file mkdir $run
::broscil::write_text $grids "set_grid typ_1p20V_25C sg13g2_inv_1 Y A -index_1 {0.0186 0.0966} -index_2 {0.001 0.0234}\n"
puts "char.test: sg13g2_inv_1 on a 2 by 2 grid at 25 C, then at 125 C under the same corner name"
::broscil::char_library -grids $grids -cells sg13g2_inv_1 -run $run -workers 2
set id {typ_1p20V_25C sg13g2_inv_1 Y A}
set first [::broscil::char::point $id 0.0966 0.0234 delay_rise]
::broscil::set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 125
::broscil::char_library -grids $grids -cells sg13g2_inv_1 -run $run -workers 2
set second [::broscil::char::point $id 0.0966 0.0234 delay_rise]
::broscil::set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
puts "char.test: rising delay [format %.5g $first] ns at 25 C, [format %.5g $second] ns at 125 C"

test char-2.1 {a corner redefined at 125 C gives a new rising delay} -body {
    # At 1.2 V this kit's cells run faster hot, so only the change is asked for.
    expr {abs($second / $first - 1.0) > 0.01}
} -result 1

test char-2.2 {the redefined corner's library holds its own delays} -body {
    set arc [lindex [dict get [::broscil::library_data typ_1p20V_25C] cells sg13g2_inv_1 arcs] 0]
    lindex [dict get $arc tables delay_rise] 1 1
} -match near -result [list $second 1e-12]

cleanupTests
