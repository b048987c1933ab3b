# Net reduction: moments, pi model, Ceff, reduced SPEF and their checks

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set folder [file join $test_root build tests reduction]
file delete -force $folder
file mkdir $folder
set liberty [file join $test_root liberty broscil_typ_1p20V_25C.lib]

# Build a net from a driver through named nodes
# Pins are the driver u_drive:Y and the loads given; caps and resistors as given.
proc net_of {loads caps resistors} {
    set pins [dict create u_drive:Y {direction O cell sg13g2_inv_1}]
    foreach load $loads {
        dict set pins $load {direction I cell sg13g2_inv_1}
    }
    return [dict create name wire pins $pins caps $caps resistors $resistors]
}

# Build a two-branch tree
# From the driver (5 fF) through 100 ohm to a (10 fF); from a through 200 ohm to b:A
# (20 fF) and through 50 ohm to c:A (40 fF). The order of the two branches can be swapped.
proc branch_net {{swapped 0}} {
    set branches [list {a b:A 200.0} {a c:A 50.0}]
    if {$swapped} {
        set branches [lreverse $branches]
    }
    return [net_of {b:A c:A} {{u_drive:Y 5.0} {a 10.0} {b:A 20.0} {c:A 40.0}} \
        [concat [list {u_drive:Y a 100.0}] $branches]]
}

# Build a Liberty table of one value a load
# Two slews and two loads, 0.01 to 1 ns and 0.001 to 0.3 pF; the value is a + b C (C in pF).
proc linear_table {a b} {
    set row [list [expr {$a + $b * 0.001}] [expr {$a + $b * 0.3}]]
    return [dict create index_1 {0.01 1.0} index_2 {0.001 0.3} rows [list $row $row]]
}

# Build a driver of linear tables at 20/50/80 % thresholds
proc linear_driver {delay_b transition_a transition_b} {
    return [dict create lower 0.2 upper 0.8 threshold 0.5 derate 1.0 \
        delay [linear_table 0.05 $delay_b] transition [linear_table $transition_a $transition_b]]
}

puts "reduction.test: moments and pi models by hand"

test reduction-1.1 {a uniform line reduces to C/6 near, 5C/6 far and 12R/25} -body {
    # A 1000-section line of 1 kohm and 100 fF, half sections at its ends, is the
    # distributed line to O(1/N^2): 16.667 fF near, 480 ohm and 83.333 fF far by hand.
    set reduced [::broscil::reduce::net [line_net wire 1000 1000.0 100.0]]
    set model [dict get $reduced pi]
    list [format %.3f [dict get $model near]] [format %.2f [dict get $model resistance]] [format %.3f [dict get $model far]]
} -result [list [format %.3f [expr {100.0 / 6}]] [format %.2f [expr {12000.0 / 25}]] [format %.3f [expr {500.0 / 6}]]]

test reduction-1.2 {a two-branch tree's moments, pi and Elmore delays by hand} -body {
    # Hand: b through 200 ohm gives (20, -80, 320) in fF, fF ps, fF ps^2; c through 50 ohm
    # (40, -80, 160); a adds 10 fF: (70, -160, 480); through 100 ohm: y2 = -160 - 0.1 * 70^2
    # = -650, y3 = 480 + 2 * 0.1 * 70 * 160 + 0.01 * 70^3 = 6150; the driver adds 5 fF.
    # Cfar = 650^2 / 6150 = 68.699 fF, R = 6150^2 / 650^3 kohm = 137.72 ohm, Cnear = 6.301 fF.
    # Elmore: b 100 * 70 + 200 * 20 = 11000 ohm fF = 11 ps, c 7000 + 50 * 40 = 9 ps.
    set reduced [::broscil::reduce::net [branch_net]]
    set moments [dict get $reduced moments]
    set model [dict get $reduced pi]
    list [format %.6g [dict get $moments y1]] [format %.6g [dict get $moments y2]] [format %.6g [dict get $moments y3]] \
        [format %.3f [dict get $model near]] [format %.2f [dict get $model resistance]] [format %.3f [dict get $model far]] \
        [format %.6g [dict get $moments elmore b:A]] [format %.6g [dict get $moments elmore c:A]]
} -result {75 -650 6150 6.301 137.72 68.699 11 9}

test reduction-1.3 {the branch order does not change the tree's figures} -body {
    set first [::broscil::reduce::net [branch_net 0]]
    set second [::broscil::reduce::net [branch_net 1]]
    list [expr {[dict get $first resistance] == [dict get $second resistance]}] [dict get $first resistance] \
        [expr {abs([dict get $first pi far] - [dict get $second pi far]) < 1e-9}]
} -result {1 300.0 1}

test reduction-1.4 {a pi network reduces to itself, near capacitor near} -body {
    # Design review DR-1's net: 100 fF at the driver, 1 kohm, 10 fF at the load.
    set model [dict get [::broscil::reduce::net [net_of u_load:A {{u_drive:Y 100.0} {u_load:A 10.0}} {{u_drive:Y u_load:A 1000.0}}]] pi]
    list [format %.6f [dict get $model near]] [format %.3f [dict get $model resistance]] [format %.6f [dict get $model far]]
} -result {100.000000 1000.000 10.000000}

test reduction-1.5 {a net just under 1 ohm is a lumped C} -body {
    set model [dict get [::broscil::reduce::net [net_of u_load:A {{u_drive:Y 10.0} {u_load:A 30.0}} {{u_drive:Y u_load:A 0.999}}]] pi]
    list [dict get $model lumped] [dict get $model near] [dict get $model far]
} -result {1 40.0 0.0}

test reduction-1.6 {a net just over 1 ohm gets a pi} -body {
    set model [dict get [::broscil::reduce::net [net_of u_load:A {{u_drive:Y 10.0} {u_load:A 30.0}} {{u_drive:Y u_load:A 1.001}}]] pi]
    list [dict get $model lumped] [format %.6f [dict get $model far]]
} -result {0 30.000000}

test reduction-1.7 {a loop of resistors fails} -body {
    ::broscil::reduce::net [net_of u_load:A {{u_load:A 1.0}} {{u_drive:Y a 10.0} {a u_load:A 10.0} {u_drive:Y u_load:A 10.0}}]
} -returnCodes error -match glob -result {*is not a tree*close a loop*}

test reduction-1.8 {a resistor from a node to itself fails} -body {
    ::broscil::reduce::net [net_of u_load:A {{u_load:A 1.0}} {{u_drive:Y u_load:A 10.0} {a a 5.0}}]
} -returnCodes error -match glob -result {*is not a tree*a a*}

test reduction-1.9 {a floating node fails} -body {
    ::broscil::reduce::net [net_of u_load:A {{u_load:A 1.0} {wire:9 2.0}} {{u_drive:Y u_load:A 10.0}}]
} -returnCodes error -match glob -result {*no resistor joins wire:9 to the driver*}

test reduction-1.10 {a tree with no capacitance has a non-positive moment and fails} -body {
    ::broscil::reduce::net [net_of u_load:A {{u_load:A 0.0}} {{u_drive:Y u_load:A 10.0}}]
} -returnCodes error -match glob -result {*moment y1 is 0, not positive*}

test reduction-1.11 {a negative capacitance fails} -body {
    ::broscil::reduce::net [net_of u_load:A {{u_load:A -1.0}} {{u_drive:Y u_load:A 10.0}}]
} -returnCodes error -match glob -result {*capacitance on u_load:A is '-1.0'*}

test reduction-1.12 {a resistance that is not a number fails} -body {
    ::broscil::reduce::net [net_of u_load:A {{u_load:A 1.0}} {{u_drive:Y u_load:A ten}}]
} -returnCodes error -match glob -result {*resistor u_drive:Y u_load:A is 'ten'*}

puts "reduction.test: Ceff"

test reduction-2.1 {the ramp driver's Ceff by hand} -body {
    # Transition 0.3 ns at every load: the ramp lasts 0.3 / 0.6 = 0.5 ns and reaches 50 % at
    # 0.25 ns; tau = 1000 ohm * 100 fF = 0.1 ns, x = 2.5, (1 - exp(-2.5)) / 2.5 = 0.367166,
    # so Ceff = 20 + 100 * 0.632834 = 83.2834 fF, found at the second step.
    set model [dict create near 20.0 resistance 1000.0 far 100.0 lumped 0]
    set result [::broscil::reduce::ceff hand $model [linear_driver 1.0 0.3 0.0] 0.1 ramp]
    list [format %.4f [dict get $result ceff]] [dict get $result steps]
} -result {83.2834 2}

test reduction-2.2 {a lumped net's Ceff is its total C in one step} -body {
    set model [dict create near 40.0 resistance 0.0 far 0.0 lumped 1]
    set result [::broscil::reduce::ceff lumped $model [linear_driver 1.0 0.05 1.0] 0.1]
    list [dict get $result ceff] [dict get $result steps]
} -result {40.0 1}

test reduction-2.3 {Ceff that settles at the twentieth step passes} -body {
    # A transition that grows steeply with load makes the iteration crawl; 2.84 ns/pF takes
    # exactly 20 steps on this pi.
    set model [dict create near 1.0 resistance 2000.0 far 280.0 lumped 0]
    dict get [::broscil::reduce::ceff slow $model [linear_driver 1.0 0.0 2.84] 0.1 ramp] steps
} -result 20

test reduction-2.4 {Ceff still moving after 20 steps fails} -body {
    set model [dict create near 1.0 resistance 2000.0 far 280.0 lumped 0]
    ::broscil::reduce::ceff slow $model [linear_driver 1.0 0.0 2.85] 0.1 ramp
} -returnCodes error -match glob -result {*Ceff still moved * % at step 20}

test reduction-2.5 {a total C just past the last load index fails} -body {
    set model [dict create near 0.0 resistance 0.0 far 0.0 lumped 1]
    dict set model near 300.001
    ::broscil::reduce::ceff past $model [linear_driver 1.0 0.05 1.0] 0.1
} -returnCodes error -match glob -result {*0.300001 pF*lies outside the index 0.001 to 0.3}

test reduction-2.6 {a total C at the last load index passes} -body {
    set model [dict create near 300.0 resistance 0.0 far 0.0 lumped 1]
    dict get [::broscil::reduce::ceff last $model [linear_driver 1.0 0.05 1.0] 0.1] ceff
} -result 300.0

test reduction-2.7 {a slew just past the last slew index fails} -body {
    set model [dict create near 30.0 resistance 100.0 far 30.0 lumped 0]
    ::broscil::reduce::ceff slew $model [linear_driver 1.0 0.05 1.0] 1.0001
} -returnCodes error -match glob -result {*1.0001 lies outside the index 0.01 to 1.0}

test reduction-2.8 {a delay that does not grow with load has no Thevenin resistance} -body {
    set model [dict create near 30.0 resistance 1000.0 far 100.0 lumped 0]
    ::broscil::reduce::ceff flat $model [linear_driver 0.0 0.05 1.0] 0.1
} -returnCodes error -match glob -result {*has no Thevenin resistance}

test reduction-2.9 {the fitted ramp meets the threshold and the lower level at the table's times} -body {
    lassign [::broscil::reduce::fit_ramp 0.3 0.05 0.1 0.5 0.2 fit] t0 dt
    set response {{time} {
        expr {([::broscil::reduce::capacitor_ramp $time 0.1] - [::broscil::reduce::capacitor_ramp [expr {$time - $::dt}] 0.1]) / $::dt}
    }}
    set ::dt $dt
    list [format %.9f [apply $response [expr {0.3 - $t0}]]] [format %.9f [apply $response [expr {0.25 - $t0}]]]
} -result {0.500000000 0.200000000}

test reduction-2.10 {a gap just shorter than the step response's fails the fit} -body {
    # Behind 0.1 ns the step response takes 0.1 * ln(0.8 / 0.5) = 0.0470 ns from 20 % to 50 %.
    ::broscil::reduce::fit_ramp 0.3 0.0469 0.1 0.5 0.2 fit
} -returnCodes error -match glob -result {*no ramp behind*meets the table's 0.0469 ns*}

test reduction-2.11 {a gap just longer than the step response's fits} -body {
    lassign [::broscil::reduce::fit_ramp 0.3 0.0471 0.1 0.5 0.2 fit] t0 dt
    expr {$dt > 0}
} -result 1

test reduction-2.12 {the pi's ramp response matches a fine numerical integration} -body {
    # Second computation: fourth-order Runge-Kutta at 40000 steps on the same network, a unit
    # ramp behind 2 kohm into 20 fF, 1 kohm and 100 fF, read at 0.4 ns.
    set model [dict create near 20.0 resistance 1000.0 far 100.0]
    lassign [::broscil::reduce::pi_ramp 2000.0 $model 0.4] near_voltage far_voltage
    set derivative {{t v1 v2} {
        list [expr {(($t - $v1) / 2000.0 - ($v1 - $v2) / 1000.0) / 20.0 * 1e6}] [expr {($v1 - $v2) / 1000.0 / 100.0 * 1e6}]
    }}
    set v1 0.0
    set v2 0.0
    set steps 40000
    set h [expr {0.4 / $steps}]
    for {set index 0} {$index < $steps} {incr index} {
        set t [expr {$index * $h}]
        lassign [apply $derivative $t $v1 $v2] a1 a2
        lassign [apply $derivative [expr {$t + $h / 2}] [expr {$v1 + $h / 2 * $a1}] [expr {$v2 + $h / 2 * $a2}]] b1 b2
        lassign [apply $derivative [expr {$t + $h / 2}] [expr {$v1 + $h / 2 * $b1}] [expr {$v2 + $h / 2 * $b2}]] c1 c2
        lassign [apply $derivative [expr {$t + $h}] [expr {$v1 + $h * $c1}] [expr {$v2 + $h * $c2}]] d1 d2
        set v1 [expr {$v1 + $h / 6 * ($a1 + 2 * $b1 + 2 * $c1 + $d1)}]
        set v2 [expr {$v2 + $h / 6 * ($a2 + 2 * $b2 + 2 * $c2 + $d2)}]
    }
    list [expr {abs($near_voltage - $v1) < 1e-7 * $v1}] [expr {abs($far_voltage - $v2) < 1e-7 * $v2}] [format %.6f $near_voltage] [format %.6f $far_voltage]
} -match glob -result {1 1 0.* 0.*}

test reduction-2.13 {the Thevenin resistance is ln 2 times the delay's slope with load} -body {
    # A delay of 0.05 ns + 4 ns/pF: 4 kohm times ln 2 = 2772.59 ohm.
    format %.2f [::broscil::reduce::thevenin_resistance [linear_driver 4.0 0.05 1.0] 0.1 200.0 hand]
} -result 2772.59

test reduction-2.14 {the Thevenin Ceff that settles at the twentieth step passes} -body {
    # The transition's steep slope with load, 4.15 ns/pF, takes exactly 20 steps on this pi.
    set model [dict create near 2.0 resistance 5000.0 far 200.0 lumped 0]
    set driver [dict create lower 0.2 upper 0.8 threshold 0.5 derate 1.0 delay [linear_table 0.02 1.0] transition [linear_table 0.01 4.15]]
    dict get [::broscil::reduce::ceff slow $model $driver 0.1] steps
} -result 20

test reduction-2.15 {the Thevenin Ceff still moving after 20 steps fails} -body {
    set model [dict create near 2.0 resistance 5000.0 far 200.0 lumped 0]
    set driver [dict create lower 0.2 upper 0.8 threshold 0.5 derate 1.0 delay [linear_table 0.02 1.0] transition [linear_table 0.01 4.2]]
    ::broscil::reduce::ceff slow $model $driver 0.1
} -returnCodes error -match glob -result {*Ceff still moved * % at step 20}

test reduction-2.16 {a total C past the last load index whose Ceff lies inside settles} -body {
    # 350 fF in all, behind 20 kohm: the start is the last index, 300 fF, and every read after
    # it, the resistance's slope at 262.5 and 288.75 fF included, lies inside.
    set model [dict create near 10.0 resistance 20000.0 far 340.0 lumped 0]
    set result [::broscil::reduce::ceff inside $model [linear_driver 1.0 0.05 1.0] 0.1]
    expr {[dict get $result ceff] < 300.0}
} -result 1

test reduction-2.17 {a total C past the last load index whose Ceff lies past it fails} -body {
    set model [dict create near 10.0 resistance 10.0 far 340.0 lumped 0]
    ::broscil::reduce::ceff past $model [linear_driver 1.0 0.05 1.0] 0.1
} -returnCodes error -match glob -result {*lies outside the index 0.001 to 0.3}

test reduction-2.18 {the Thevenin Ceff settles within the cap at a shielding near 0.3} -body {
    # sg13g2_inv_1 from the committed Liberty behind a 10 kohm, 100 fF line.
    set library [::broscil::libread::read $liberty]
    set model [dict get [::broscil::reduce::net [line_net wire 50 10000.0 100.0] {u_load:A 3.095}] pi]
    set steps {}
    foreach edge {rise fall} {
        set result [::broscil::reduce::ceff strong $model [::broscil::reduce::driver $library sg13g2_inv_1 Y A $edge] 0.0966]
        lappend steps [expr {[dict get $result steps] <= 20}] [expr {[dict get $result ceff] / 103.095 < 0.4}]
    }
    set steps
} -result {1 1 1 1}

puts "reduction.test: judging"

test reduction-3.1 {a playback error just inside 5 % passes and just past fails} -body {
    list [dict get [::broscil::chain::judge_delay 0.100 0.10499] pass] [dict get [::broscil::chain::judge_delay 0.100 0.10501] pass] \
        [dict get [::broscil::chain::judge_delay 0.100 0.09501] pass] [dict get [::broscil::chain::judge_delay 0.100 0.09499] pass]
} -result {1 0 1 0}

test reduction-3.2 {below 40 ps the bound is 2 ps} -body {
    list [dict get [::broscil::chain::judge_delay 0.030 0.03199] pass] [dict get [::broscil::chain::judge_delay 0.030 0.03201] pass] \
        [dict get [::broscil::chain::judge_delay 0.030 0.030] bound]
} -result {1 0 0.002}

test reduction-3.3 {halving must move a delay by less than a tenth of the bound} -body {
    list [::broscil::reduce::judge_halving 0.100 0.10049] [::broscil::reduce::judge_halving 0.100 0.10051]
} -result {1 0}

test reduction-3.4 {OpenSTA's reduced Ceff just inside 1 % passes and just past fails, both signs} -body {
    list [dict get [::broscil::reduce::judge_reduced 100.0 100.99] pass] [dict get [::broscil::reduce::judge_reduced 100.0 101.01] pass] \
        [dict get [::broscil::reduce::judge_reduced 100.0 99.01] pass] [dict get [::broscil::reduce::judge_reduced 100.0 98.99] pass]
} -result {1 0 1 0}

test reduction-3.5 {the highest-resistance row with a Ceff is picked in either order} -body {
    set low [dict create name low outside "" result {resistance 100.0}]
    set high [dict create name high outside "" result {resistance 900.0}]
    set outside [dict create name outside outside "past the table" result {resistance 5000.0}]
    list [dict get [::broscil::reduce::highest [list $low $high $outside]] name] \
        [dict get [::broscil::reduce::highest [list $outside $high $low]] name] \
        [::broscil::reduce::highest [list $outside]]
} -result {high high {}}

test reduction-3.6 {the worst playback is picked in either order} -body {
    set small [dict create name small error 0.001 bound 0.01]
    set large [dict create name large error -0.004 bound 0.01]
    set relative [dict create name relative error 0.003 bound 0.002]
    list [dict get [::broscil::reduce::worst [list $small $large $relative]] name] \
        [dict get [::broscil::reduce::worst [list $relative $large $small]] name] \
        [dict get [::broscil::reduce::worst [list $small $large]] name] \
        [dict get [::broscil::reduce::worst [list $large $small]] name]
} -result {relative relative large large}

test reduction-3.7 {the failures name a missed OpenSTA Ceff and wire delay, a missed playback and a halving} -body {
    set check [dict create \
        sta [list [dict create name s01 edge rise error 0.02 pass 0 wire_error 0.0 wire_pass 1 full {ceff 100.0 wire 0.4} reduced {ceff 102.0 wire 0.4}] \
            [dict create name s01 edge fall error 0.0 pass 1 wire_error 0.02 wire_pass 0 full {ceff 90.0 wire 0.4} reduced {ceff 90.0 wire 0.408}]] \
        playback [list \
            [dict create name s01 edge rise slew 0.1 pass 0 ceff 50.0 error 0.01 bound 0.005] \
            [dict create name s02 edge fall slew 0.1 pass 1 ceff 50.0 error 0.0 bound 0.005 halved 0.001 halved_pass 0]]]
    set failures [::broscil::reduction_failures $check]
    list [llength $failures] [string match "*rise Ceff on s01's reduced SPEF*differs from the full SPEF's*" [lindex $failures 0]] \
        [string match "*fall wire delay on s01's reduced SPEF*" [lindex $failures 1]] \
        [string match "s01 rise at 0.1 ns*past 5.00 ps" [lindex $failures 2]] [string match "s02 fall at 0.1 ns: halving*" [lindex $failures 3]]
} -result {4 1 1 1 1}

test reduction-3.8 {pending rows are compared with the keys both ways} -body {
    set rows {{reduction:s07:ceff {not computed}} {reduction:s99:ceff {not computed}} {other:row reason}}
    list [::broscil::pending::listed $rows reduction: {reduction:s07:ceff reduction:s08:ceff}] \
        [::broscil::pending::listed [lreverse $rows] reduction: {reduction:s08:ceff reduction:s07:ceff}]
} -result {{reduction:s08:ceff reduction:s99:ceff} {reduction:s08:ceff reduction:s99:ceff}}

puts "reduction.test: OpenSTA's report_dcalc reader"

# Write one report_dcalc text
proc dcalc_text {fall_line} {
    return [join [list "Library: broscil" "A ^ -> Y v" $fall_line "Delay = 0.1" \
        "A v -> Y ^" "Pi model C2=0.04 Rpi=1.5 C1=0.2, Ceff=0.17" "Delay = 0.2"] \n]
}

test reduction-4.1 {report_dcalc's pi and Ceff are read in fF and ohm for each edge} -body {
    set result [::broscil::reduce::read_dcalc [dcalc_text "Pi model C2=0.05 Rpi=1.6 C1=0.3, Ceff=0.15"] test.log]
    list [dict get $result fall] [dict get $result rise] [dict get $result falling_set]
} -result {{near 50.0 resistance 1600.0 far 300.0 ceff 150.0} {near 40.0 resistance 1500.0 far 200.0 ceff 170.0} 0}

test reduction-4.1b {the falling pi's line tells whether OpenSTA held one of its own} -body {
    set text "[dcalc_text {Pi model C2=0.05 Rpi=1.6 C1=0.3, Ceff=0.15}]\nbroscil: falling pi set for u_drive/Y in 1 analyses; OpenSTA held none in 1"
    set result [::broscil::reduce::read_dcalc $text test.log]
    list [dict get $result falling_set] [dict get $result falling_missing]
} -result {1 1}

test reduction-4.2 {a missing edge fails} -body {
    ::broscil::reduce::read_dcalc [dcalc_text "Table value = 0.1"] test.log
} -returnCodes error -match glob -result {*no pi model for the fall output}

test reduction-4.3 {a garbled pi line fails} -body {
    ::broscil::reduce::read_dcalc [dcalc_text "Pi model C2=0.05 Rpi=x C1=0.3, Ceff=0.15"] test.log
} -returnCodes error -match glob -result {*'x' in a pi model line*}

test reduction-4.4 {a warning in the log fails} -body {
    ::broscil::reduce::read_dcalc "Warning: something\n[dcalc_text {Pi model C2=0.05 Rpi=1.6 C1=0.3, Ceff=0.15}]" test.log
} -returnCodes error -match glob -result {*1 warning or error lines*}

puts "reduction.test: reduced SPEF in OpenSTA"

# Write a full SPEF, its Verilog and its reduced SPEF
# A 3 kohm, 200 fF line of 40 sections behind sg13g2_inv_1, inside its tables with the load.
set line_spef [::broscil::write_spef [file join $folder line.spef] -design line \
    [concat [list [line_net wire 40 3000.0 200.0]] [::broscil::spef::port_nets -driver {sg13g2_inv_1 A Y} -load {sg13g2_inv_1 A Y}]]]
set line_verilog [::broscil::spef::verilog [file join $folder line.v] -design line -driver {sg13g2_inv_1 A Y} -load {sg13g2_inv_1 A Y}]
set line_reduced [::broscil::reduce_nets -liberty $liberty -slew 0.0966 -nets wire $line_spef]
set line_verilog_short [::broscil::spef::verilog [file join $folder short.v] -design short -driver {sg13g2_inv_1 A Y} -load {sg13g2_inv_1 A Y}]
set line_file [::broscil::write_reduced_spef -design line -spef $line_spef -reduced $line_reduced [file join $folder line_reduced.spef]]

test reduction-5.1 {the reduced SPEF writes the near capacitor first} -body {
    set net [net_of u_load:A {{u_drive:Y 100.0} {u_load:A 10.0}} {{u_drive:Y u_load:A 1000.0}}]
    set spef [::broscil::write_spef [file join $folder pi.spef] -design pi [list $net]]
    set reduced [::broscil::reduce_nets -nets wire $spef]
    foreach key {written falling} {
        dict set reduced wire $key [dict create capacitance 110.0 pi [dict get $reduced wire pi] elmore [dict get $reduced wire elmore]]
    }
    set path [::broscil::write_reduced_spef -design pi -spef $spef -reduced $reduced [file join $folder pi_reduced.spef]]
    lsearch -inline -glob [split [::broscil::read_text $path] \n] {\*C2_R1_C1 *}
} -result {*C2_R1_C1 100 1000 10}

# Work out the reduced line's C and Elmore delay in closed form
# The line's 200 fF and the pin's rise capacitance from the Liberty, which a rising output
# sees; its Elmore delay is 3 kohm times 100 fF and the pin.
set library [::broscil::libread::read $liberty]
set text_liberty [::broscil::read_text $liberty]
set pin_femtofarads [::broscil::reduce::pin_capacitance $library sg13g2_inv_1 A rise]
set line_total [format %.8g [expr {200.0 + $pin_femtofarads}]]
set line_elmore [format %.8g [expr {3000.0 * (100.0 + $pin_femtofarads) * 1e-6}]]
puts "reduction.test: the load pin's rise capacitance is [format %.6g $pin_femtofarads] fF"

test reduction-5.2 {the reduced SPEF carries the C and Elmore delay with the load pin, in fF and ns} -body {
    set text [::broscil::read_text $line_file]
    list [lsearch -inline -glob [split $text \n] {\*R_NET wire *}] [lsearch -inline -glob [split $text \n] {\*RC u_load:A *}]
} -result [list "*R_NET wire $line_total" "*RC u_load:A $line_elmore"]

test reduction-5.3 {OpenSTA reads the reduced SPEF with no warning and every driver annotated} -body {
    set read [::broscil::spef::sta_check $liberty $line_verilog $line_file line [file join $folder read_check]]
    list [dict get $read unannotated] [dict get $read partial]
} -result {0 0}

test reduction-5.4 {OpenSTA's Ceff on the reduced SPEF is within 1 % of the full SPEF's} -body {
    set entries [::broscil::check_reduced_spef -liberty $liberty -verilog $line_verilog -full $line_spef \
        -reduced $line_file -design line -driver u_drive/Y -related u_drive/A -load u_load/A -slew 0.0966 -folder [file join $folder dcalc]]
    set ::line_dcalc $entries
    ::broscil::reduction_failures [dict create sta [lmap entry $entries {dict set entry name line}] playback {}]
} -result {}

test reduction-5.4b {a reduced SPEF without the load pin misses 1 % where the pin is a thirteenth of C} -body {
    # A 1 kohm, 30 fF line behind sg13g2_inv_1 with its load pin of about 2.4 fF: written
    # with the wire's pi alone, OpenSTA's Ceff on the reduced SPEF drops by over 5 %.
    set spef [::broscil::write_spef [file join $folder short.spef] -design short \
        [concat [list [line_net wire 20 1000.0 30.0]] [::broscil::spef::port_nets -driver {sg13g2_inv_1 A Y} -load {sg13g2_inv_1 A Y}]]]
    set result [::broscil::reduce_nets -liberty $liberty -nets wire $spef]
    set bare [dict get $result wire]
    foreach key {written falling} {
        dict set bare $key [dict create capacitance [dict get $bare capacitance] pi [dict get $bare pi] elmore [dict get $bare elmore]]
    }
    set path [::broscil::write_reduced_spef -design short -spef $spef -reduced [dict create wire $bare] [file join $folder short_bare.spef]]
    set entries [::broscil::check_reduced_spef -liberty $liberty -verilog $line_verilog_short -full $spef \
        -reduced $path -design short -driver u_drive/Y -related u_drive/A -load u_load/A -slew 0.0966 -folder [file join $folder dcalc_bare]]
    lmap entry $entries {list [dict get $entry edge] [dict get $entry pass] [expr {[dict get $entry error] < -0.05}]}
} -result {{rise 0 1} {fall 0 1}}

test reduction-5.4c {reduced without a Liberty, a net has no written pi and is refused} -body {
    set spef [file join $folder short.spef]
    ::broscil::write_reduced_spef -design short -spef $spef -reduced [::broscil::reduce_nets -nets wire $spef] [file join $folder short_refused.spef]
} -returnCodes error -match glob -result {*reduced without a Liberty*}

test reduction-5.5 {Broscil's Thevenin Ceff is OpenSTA's to within 2 % on both edges} -body {
    # Second computation: OpenSTA's dmp_ceff_elmore on the full SPEF, which stops at 1 % on
    # each of its parameters. The ramp driver's Ceff is 10 to 20 % lower here.
    set errors {}
    foreach entry $::line_dcalc {
        set edge [dict get $entry edge]
        set own [dict get $line_reduced wire ceff A $edge ceff]
        set theirs [dict get $entry full ceff]
        lappend errors [expr {abs($own - $theirs) < 0.02 * $theirs}]
    }
    set errors
} -result {1 1}

# Run OpenSTA on the reduced line with the companion file changed
proc falling_run {name lines} {
    set script [file join $::folder $name.tcl]
    ::broscil::write_text $script [join [concat [list \
        "read_liberty [list $::liberty]" "read_verilog [list $::line_verilog]" "link_design line" \
        "read_spef [list $::line_file]"] $lines] \n]
    return [exec sta -no_init -no_splash -exit $script 2>@1]
}

test reduction-5.8 {the falling pi fails when OpenSTA lacks its commands} -body {
    # Second run of OpenSTA with sta::find_pi_elmore renamed away.
    set output [falling_run missing [list "rename sta::find_pi_elmore {}" \
        "source [list [file join $test_root sta reduced_spef.tcl]]" \
        "if {\[catch {source [list [::broscil::falling_file $line_file]]} message\]} {puts \"refused: \$message\"}"]]
    string match "*refused: broscil: OpenSTA has no sta::find_pi_elmore*" $output
} -result 1

test reduction-5.8b {the falling pi fails when a load has no delay} -body {
    set output [falling_run noload [list "source [list [file join $test_root sta reduced_spef.tcl]]" \
        "if {\[catch {broscil_set_falling_pi u_drive/Y {40 1500 200} {}} message\]} {puts \"refused: \$message\"}"]]
    string match "*refused: broscil: the falling Elmore delays of u_drive/Y name no delay for u_load/A*" $output
} -result 1

test reduction-5.8c {the falling pi fails when it is not three numbers} -body {
    set output [falling_run garbled [list "source [list [file join $test_root sta reduced_spef.tcl]]" \
        "if {\[catch {broscil_set_falling_pi u_drive/Y {40 1500} {u_load/A 0.3}} message\]} {puts \"refused: \$message\"}"]]
    string match "*refused: broscil: the falling pi of u_drive/Y is '40 1500'*" $output
} -result 1

test reduction-5.8e {the falling pi fails on a driver that is not a pin} -body {
    set output [falling_run nopin [list "source [list [file join $test_root sta reduced_spef.tcl]]" \
        "if {\[catch {broscil_set_falling_pi u_none/Y {40 1500 200} {u_load/A 0.3}} message\]} {puts \"refused: \$message\"}"]]
    string match "*refused: broscil: the falling pi names u_none/Y, which is not one pin of the design*" $output
} -result 1

test reduction-5.8f {the falling pi fails on a delay to a pin off the net} -body {
    set output [falling_run extra [list "source [list [file join $test_root sta reduced_spef.tcl]]" \
        "if {\[catch {broscil_set_falling_pi u_drive/Y {40 1500 200} {u_load/A 0.3 u_drive/A 0.1}} message\]} {puts \"refused: \$message\"}"]]
    string match "*refused: broscil: the falling Elmore delays of u_drive/Y name u_drive/A, which is not a load of its net*" $output
} -result 1

# Time the line's min paths in OpenSTA on the full and the reduced SPEF
# OpenSTA keeps an *R_NET's pi for max only; the reduced read gives min the same wire.
proc min_arrivals {name spef reduced} {
    set read [expr {$reduced ? [list "source [list [file join $::test_root sta reduced_spef.tcl]]" \
        "broscil_read_reduced_spef [list $spef] [list [::broscil::falling_file $spef]]"] : [list "read_spef [list $spef]"]}]
    set script [file join $::folder $name.tcl]
    ::broscil::write_text $script [join [concat [list "read_liberty [list $::liberty]" \
        "read_verilog [list $::line_verilog]" "link_design line"] $read [list \
        "set_delay_calculator dmp_ceff_elmore" "set_input_transition 0.0966 \[get_ports in\]" \
        "report_checks -path_delay min -rise_through u_load/A -unconstrained -digits 6" \
        "report_checks -path_delay min -fall_through u_load/A -unconstrained -digits 6"]] \n]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    return [lmap {- value} [regexp -all -inline {(\S+)\s+data arrival time} $output] {set value}]
}
set full_min [min_arrivals min_full $line_spef 0]
set reduced_min [min_arrivals min_reduced $line_file 1]
puts "reduction.test: min arrivals at the load pin, full SPEF $full_min ns, reduced $reduced_min ns"

test reduction-5.8g {the min paths on the reduced SPEF are within 1 % of the full SPEF's, both edges} -body {
    lmap full $full_min reduced $reduced_min {expr {abs($reduced / $full - 1.0) < 0.01}}
} -result {1 1}

# Read the inverter's pin capacitance from the Liberty's text
# A plain regular expression, apart from the Liberty reader, in pF.
set inverter [string range $text_liberty [string first "cell (sg13g2_inv_1)" $text_liberty] end]
regexp {pin \(A\) \{[^\}]*rise_capacitance : ([0-9.e-]+);[^\}]*fall_capacitance : ([0-9.e-]+);} $inverter -> text_rise text_fall

test reduction-5.8h {the pin capacitance of each edge is the Liberty's, in fF} -body {
    list [expr {abs([::broscil::reduce::pin_capacitance $library sg13g2_inv_1 A rise] - 1e3 * $text_rise) < 1e-9}] \
        [expr {abs([::broscil::reduce::pin_capacitance $library sg13g2_inv_1 A fall] - 1e3 * $text_fall) < 1e-9}] \
        [expr {$text_rise != $text_fall}]
} -result {1 1 1}

test reduction-5.8d {the companion file holds the falling pi with the pin's fall capacitance} -body {
    # The line's 200 fF and the pin's fall capacitance; its Elmore delay 3 kohm times
    # 100 fF and the pin.
    set fall_pin [::broscil::reduce::pin_capacitance $library sg13g2_inv_1 A fall]
    set text [::broscil::read_text [::broscil::falling_file $line_file]]
    set call [lsearch -inline -glob [split $text \n] {broscil_set_falling_pi *}]
    list [expr {abs([tcl::mathfunc::double [lindex $call 2 0]] + [lindex $call 2 2] - 200.0 - $fall_pin) < 1e-4}] \
        [lindex $call 3 0] [format %.6g [lindex $call 3 1]] 
} -result [list 1 u_load/A [format %.6g [expr {3000.0 * (100.0 + [::broscil::reduce::pin_capacitance $library sg13g2_inv_1 A fall]) * 1e-6}]]]

test reduction-5.6 {a garbled SPEF net fails to reduce} -body {
    set text [::broscil::read_text $line_spef]
    regsub {\n1 u_drive:Y wire:1 [0-9.]+\n} $text "\n1 u_drive:Y wire:1\n" text
    ::broscil::write_text [file join $folder garbled.spef] $text
    ::broscil::reduce_nets -nets wire [file join $folder garbled.spef]
} -returnCodes error -match glob -result {*garbled.spef line*}

test reduction-5.7 {a net the SPEF does not hold fails} -body {
    ::broscil::reduce_nets -nets nowire $line_spef
} -returnCodes error -match glob -result {*has no net nowire}

puts "reduction.test: ngspice playback"
setup_characteriser

test reduction-6.1 {a zero-ohm net joins the load cell to the driver pin} -body {
    ::broscil::netlist::network_load [::broscil::extract::direct_net {sg13g2_inv_1 A Y} {sg13g2_inv_1 A Y}]
} -result {{x_u_load out_u_load drive VDD VSS sg13g2_inv_1} {u_load:A drive}}

test reduction-6.2 {a line becomes resistors, capacitors to ground and the load cell} -body {
    # Pins are named first, so the load pin is node_1 and the line's middle node_2.
    lassign [::broscil::netlist::network_load [line_net wire 2 100.0 10.0]] text nodes
    list [split $text \n] $nodes
} -result {{{r1 drive node_2 50} {r2 node_2 node_1 50} {c1 drive 0 2.5e-15} {c2 node_2 0 5e-15} {c3 node_1 0 2.5e-15} {x_u_load out_u_load node_1 VDD VSS sg13g2_inv_1}} {u_load:A node_1}}

test reduction-6.2b {given its capacitance, a load pin becomes a capacitor} -body {
    lindex [split [lindex [::broscil::netlist::network_load [line_net wire 2 100.0 10.0] {u_load:A 3.0}] 0] \n] end
} -result {cpin_u_load node_1 0 3e-15}

test reduction-6.3 {the line's Ceff plays back within its bound on both edges, halving moving little} -body {
    set entries [::broscil::check_playback -spef $line_spef -net wire -reduced [dict get $line_reduced wire] \
        -liberty $liberty -slew 0.0966 -run [file join $folder jobs] -label "test playback" -halve]
    lmap entry $entries {list [dict get $entry edge] [dict get $entry pass] [dict get $entry halved_pass]}
} -result {{rise 1 1} {fall 1 1}}

test reduction-6.4 {the ramp driver's Ceff lies below the Thevenin driver's on this line} -body {
    lmap edge {rise fall} {
        expr {[dict get $line_reduced wire ceff A $edge ramp_ceff] < [dict get $line_reduced wire ceff A $edge ceff]}
    }
} -result {1 1}

test reduction-6.5 {a playback at another corner than the Liberty's fails} -body {
    ::broscil::set_operating_condition fast_1p32V_m40C -process ff -voltage 1.32 -temperature -40
    ::broscil::check_playback -spef $line_spef -net wire -reduced [dict get $line_reduced wire] \
        -liberty $liberty -slew 0.0966 -run [file join $folder jobs] -label "test playback"
} -cleanup {
    ::broscil::set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
} -returnCodes error -match glob -result {check_playback: *nom_voltage is not the corner's 1.32}

cleanupTests
