# Driver waveform: its checks, its scaling, its choice and the deck's source

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Build a shape from points
proc shape {shares times} {
    ::broscil::waveform::check test $shares $times
}

# Time an exponential edge at every measured share
# An RC edge reaches share s at -tau ln(1 - s); tau is in ns.
proc exponential_times {tau} {
    lmap share $::broscil::waveform::shares {expr {-$tau * log(1.0 - $share)}}
}

setup_characteriser
puts "waveform.test: shape checks, scaling and choice"

test waveform-1.1 {a time that runs back fails} -body {
    shape {0 0.5 1} {0 2 1}
} -returnCodes error -match glob -result {*time 1 follows 2*}

test waveform-1.2 {a share that runs back fails} -body {
    shape {0 0.6 0.5 1} {0 1 2 3}
} -returnCodes error -match glob -result {*share 0.5 follows 0.6*}

test waveform-1.3 {a missing time fails} -body {
    shape {0 0.5 1} {0 1}
} -returnCodes error -match glob -result {*3 shares and 2 times*}

test waveform-1.4 {a time that is not a number fails} -body {
    shape {0 0.5 1} {0 x 2}
} -returnCodes error -match glob -result {*time 'x' is not a number*}

test waveform-1.5 {shares that stop short of the rail fail} -body {
    shape {0 0.5 0.99} {0 1 2}
} -returnCodes error -match glob -result {*not from 0 to 1*}

test waveform-1.6 {a flat step fails} -body {
    shape {0 0.5 0.5 1} {0 1 2 3}
} -returnCodes error -match glob -result {*share 0.5 follows 0.5*}

# Interpolate on a shape whose segments all differ
set uneven [shape {0 0.2 0.5 0.8 1} {0 1 3 4.5 7}]

test waveform-2.1 {time between points, inside the first interval} -body {
    ::broscil::waveform::time_at $uneven 0.1
} -match near -result {0.5 1e-12}

test waveform-2.2 {time between points, in the last interval} -body {
    ::broscil::waveform::time_at $uneven 0.9
} -match near -result {5.75 1e-12}

test waveform-2.3 {time on a point} -body {
    ::broscil::waveform::time_at $uneven 0.5
} -result 3.0

test waveform-2.4 {a share past the rail fails} -body {
    ::broscil::waveform::time_at $uneven 1.01
} -returnCodes error -match glob -result {*outside the index*}

test waveform-2.5 {the slew scale: 20 to 80 % takes 3.5 units here} -body {
    ::broscil::waveform::scale $uneven 0.7 rise
} -match near -result {0.2 1e-12}

test waveform-2.6 {a falling edge starts at the upper rail} -body {
    lrange [::broscil::waveform::edge $uneven 0.7 fall 1.0 1.2] 0 1
} -result {1.0 1.2}

test waveform-2.7 {a falling edge's second point: 20 % down at 0.2 ns} -body {
    lmap value [lrange [::broscil::waveform::edge $uneven 0.7 fall 1.0 1.2] 2 3] {format %.6g $value}
} -result {1.2 0.96}

test waveform-2.8 {overlapping edges fail} -body {
    ::broscil::waveform::pwl $uneven 0.7 {0.1 rise 1.0 fall} 1.2
} -returnCodes error -match glob -result {*starts before the last one ends*}

# Choose a shape from exponential edges, against the closed form
# Normalised to its 20 to 80 % time, an RC edge reaches share s at
# (ln 0.5 - ln(1 - s)) / ln 4 from its 50 % point, whatever its time constant.
set edges [list [dict create cell rc load 0.01 direction rise times [exponential_times 0.2]] \
    [dict create cell rc load 0.02 direction rise times [exponential_times 0.7]]]
set chosen [::broscil::choose_waveform exponential $edges]
set centre [::broscil::waveform::time_at $chosen 0.5]

test waveform-3.1 {an RC edge's 90 % point in closed form: 1.161 units after its 50 % point} -body {
    expr {[::broscil::waveform::time_at $chosen 0.9] - $centre}
} -match near -result [list [expr {(log(0.5) - log(0.1)) / log(4.0)}] 1e-5]

test waveform-3.2 {an RC edge's 10 % point in closed form: 0.424 units before its 50 % point} -body {
    expr {[::broscil::waveform::time_at $chosen 0.1] - $centre}
} -match near -result [list [expr {(log(0.5) - log(0.9)) / log(4.0)}] 1e-5]

test waveform-3.3 {the chosen shape's 20 to 80 % time is one unit} -body {
    expr {[::broscil::waveform::time_at $chosen 0.8] - [::broscil::waveform::time_at $chosen 0.2]}
} -match near -result {1.0 1e-5}

test waveform-3.4 {the ends continue the first and last segments by a quarter} -body {
    set times [dict get $chosen times]
    expr {([lindex $times end] - [lindex $times end-1]) / ([lindex $times end-1] - [lindex $times end-2])}
} -match near -result {0.25 1e-4}

test waveform-3.5 {two exponential edges do not scatter} -body {
    expr {max(0, [tcl::mathfunc::max {*}[lmap edge [dict get $chosen scatter] {expr {abs([dict get $edge worst])}}]] - 1e-5)}
} -result 0

# Pick the median whichever order the edges come in
# Three edges of different shapes: a straight ramp, an RC edge and a slower tail.
set ramp [lmap share $::broscil::waveform::shares {expr {$share}}]
set tail [lmap share $::broscil::waveform::shares time [exponential_times 1.0] {expr {$time * (1.0 + $share)}}]
set three [list [dict create cell a load 1 direction rise times $ramp] \
    [dict create cell b load 1 direction fall times [exponential_times 1.0]] \
    [dict create cell c load 1 direction rise times $tail]]
set forward [::broscil::choose_waveform median $three]
set backward [::broscil::choose_waveform median [lreverse $three]]

test waveform-4.1 {the median shape does not depend on the edges' order} -body {
    ::broscil::waveform::difference $forward $backward
} -result 0.0

# Work out the median at 90 % and the ramp's worst scatter in the test
set normalised [lmap edge $three {::broscil::waveform::normalise [dict get $edge times]}]
foreach share {0.2 0.8 0.9} {
    set at [lsearch -exact $::broscil::waveform::shares $share]
    set middle($share) [lindex [lsort -real [lmap times $normalised {lindex $times $at}]] 1]
}
set centre [::broscil::waveform::time_at $forward 0.5]
set ramp_worst 0.0
foreach share $::broscil::waveform::shares time [lindex $normalised 0] {
    set difference [expr {$time - ([::broscil::waveform::time_at $forward $share] - $centre)}]
    if {abs($difference) > abs($ramp_worst)} {
        set ramp_worst $difference
    }
}

test waveform-4.2 {at 90 % the shape takes the middle edge's time, not the mean} -body {
    expr {[::broscil::waveform::time_at $forward 0.9] - $centre}
} -match near -result [list [expr {$middle(0.9) / ($middle(0.8) - $middle(0.2))}] 1e-5]

test waveform-4.3 {the ramp's worst scatter is its largest difference, with its sign} -body {
    dict get [lindex [dict get $forward scatter] 0] worst
} -match near -result [list $ramp_worst 1e-9]

test waveform-4.3b {the ramp's worst scatter is the same with the edges reversed} -body {
    dict get [lindex [dict get $backward scatter] end] worst
} -match near -result [list $ramp_worst 1e-9]

test waveform-4.4 {an edge that runs back fails} -body {
    ::broscil::waveform::normalise [lreplace $ramp 3 3 0.0]
} -returnCodes error -match glob -result {*not after*}

test waveform-4.5 {an edge with a missing time fails} -body {
    ::broscil::waveform::normalise [lrange $ramp 0 end-1]
} -returnCodes error -match glob -result {*12 times for 13 shares*}

test waveform-4.6 {an edge with a garbled time fails} -body {
    ::broscil::waveform::normalise [lreplace $ramp 2 2 nan]
} -returnCodes error -match glob -result {*not a number*}

test waveform-4.7 {no edge fails} -body {
    ::broscil::choose_waveform none {}
} -returnCodes error -match glob -result {*no measured edge*}

# Read signoff's configuration back
set folder [file join $test_root build tests waveform]
file delete -force $folder
file mkdir $folder
::broscil::write_waveform $forward [file join $folder waveform.tcl] [file join $folder waveform.toml] "waveform.test"

test waveform-5.1 {signoff's waveform reads back as written} -body {
    ::broscil::waveform::difference $forward [::broscil::waveform::read_toml [file join $folder waveform.toml]]
} -result 0.0

test waveform-5.2 {a configuration without a waveform line fails} -body {
    ::broscil::write_text [file join $folder empty.toml] "\[models\]\n"
    ::broscil::waveform::read_toml [file join $folder empty.toml]
} -returnCodes error -match glob -result {*has no waveform line*}

test waveform-5.3 {the committed signoff waveform is the committed Tcl waveform} -body {
    ::broscil::waveform::difference [::broscil::driver_waveform] \
        [::broscil::waveform::read_toml [file join $test_root signoff waveform.toml]]
} -result 0.0

test waveform-5.4 {the committed waveform names the main job that made it} -body {
    string match "bin/broscil flows/*-refine*" [dict get [::broscil::driver_waveform] source]
} -result 1

test waveform-5.8 {the Liberty refuses rise and fall slew thresholds that differ} -body {
    ::broscil::set_var slew_lower_fall 0.3
    set status [catch {::broscil::liberty::driver_waveform [dict create waveform $forward cells {}] {}} message]
    ::broscil::set_var slew_lower_fall 0.2
    list $status $message
} -result {1 {write_library: slew_lower_rise and slew_lower_fall differ, so one normalized_driver_waveform can't describe both input edges}}

# Move one point of a shape by a normalised time
proc moved {shape position offset} {
    set times [dict get $shape times]
    lset times $position [expr {[lindex $times $position] + $offset}]
    ::broscil::waveform::check moved [dict get $shape shares] $times
}

test waveform-5.5 {a measured shape 1.01e-4 off the committed one fails} -body {
    ::broscil::waveform::require_same $forward [moved $forward 7 1.01e-4] "the test's shape"
} -returnCodes error -match glob -result {*differs from the test's shape by 0.000101*}

test waveform-5.6 {a measured shape 0.99e-4 off the committed one passes} -body {
    format %.3g [::broscil::waveform::require_same $forward [moved $forward 7 -0.99e-4] "the test's shape"]
} -result 9.9e-05

test waveform-5.7 {shapes on different shares fail} -body {
    ::broscil::waveform::difference $forward $uneven
} -returnCodes error -match glob -result {*different shares*}

# Measure the deck's source edges in ngspice
# The arc deck's related pin must pass 20 % and 80 % one index slew apart on both edges.
set run [file join $test_root build tests waveform_deck]
set slew 0.0966
set point [inverter_point $run $slew 0.0234]
set window [dict get $point window]
set t1 [::broscil::decks::seconds [expr {[dict get $window t0] + [dict get $window first]}]]
set measures [join [list \
    ".meas tran low_rise when v(A)=0.24 rise=1" ".meas tran high_rise when v(A)=0.96 rise=1" \
    ".meas tran high_fall when v(A)=0.96 fall=1 td=$t1" ".meas tran low_fall when v(A)=0.24 fall=1 td=$t1"] \n]
set deck [string map [list "\n.end\n" "\n$measures\n.end\n"] [dict get $point deck]]
set found [::broscil::measure::read_log [run_ngspice [file join $run source] $deck] {low_rise high_rise high_fall low_fall}]
puts "waveform.test: the source's rising 20 to 80 % time [format %.6g [expr {([dict get $found high_rise] - [dict get $found low_rise]) * 1e9}]] ns, falling [format %.6g [expr {([dict get $found low_fall] - [dict get $found high_fall]) * 1e9}]] ns, slew $slew ns"

test waveform-6.1 {the rising source takes one slew from 20 to 80 %} -body {
    expr {([dict get $found high_rise] - [dict get $found low_rise]) * 1e9}
} -match near -result [list $slew 1e-4]

test waveform-6.2 {the falling source takes one slew from 80 to 20 %} -body {
    expr {([dict get $found low_fall] - [dict get $found high_fall]) * 1e9}
} -match near -result [list $slew 1e-4]

test waveform-6.4 {an input edge longer than its window fails} -body {
    ::broscil::decks::arc [dict get $point case] [dict get $point corner] $slew 0.0234 \
        [dict merge $window [dict create first [expr {0.99 * [::broscil::waveform::duration [::broscil::driver_waveform] $slew rise]}]]]
} -returnCodes error -match glob -result {*do not fit the windows*}

test waveform-6.3 {the deck names the driver waveform} -body {
    string match "*driver waveform [dict get [::broscil::driver_waveform] name]*" [dict get $point deck]
} -result 1

cleanupTests
