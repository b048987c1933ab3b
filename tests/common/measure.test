# ngspice log reading

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set logs [file join $test_root tests cases logs]
set expected {input_1 output_1 supply_1}

test log-1.1 {a good log gives every measurement} -body {
    set found [::broscil::measure::read_log [file join $logs good.txt] $expected]
    list [dict get $found input_1] [dict get $found output_1] [dict get $found supply_1]
} -result {1.30977e-10 1.55000e-10 3.70229e-16}

test log-1.2 {a missing log fails} -body {
    ::broscil::measure::read_log [file join $logs no_such_log.txt] $expected
} -returnCodes error -match glob -result {*no_such_log.txt is missing}

test log-1.3 {a failed measure fails} -body {
    ::broscil::measure::read_log [file join $logs failed_measure.txt] $expected
} -returnCodes error -match glob -result {*Error: measure  output_1*}

test log-1.4 {a word where a number belongs fails} -body {
    ::broscil::measure::read_log [file join $logs word_value.txt] $expected
} -returnCodes error -match glob -result {*output_1 is 'failed', not a number*}

test log-1.5 {a missing measurement fails} -body {
    ::broscil::measure::read_log [file join $logs missing_name.txt] $expected
} -returnCodes error -match glob -result {*measurement output_1 is missing*}

test log-1.6 {a measurement printed twice fails} -body {
    ::broscil::measure::read_log [file join $logs twice.txt] $expected
} -returnCodes error -match glob -result {*output_1 appears twice*}

test log-1.7 {a time step failure fails} -body {
    ::broscil::measure::read_log [file join $logs timestep.txt] $expected
} -returnCodes error -match glob -result {*Timestep too small*}

test log-1.8 {nan fails} -body {
    ::broscil::measure::read_log [file join $logs nan.txt] $expected
} -returnCodes error -match glob -result {*output_1 is 'nan', not a number*}

cleanupTests
