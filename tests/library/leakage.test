# Leakage power of every source

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

setup_characteriser
set run [file join $test_root build tests leakage]
set corner [::broscil::current_corner]
puts "leakage.test: sg13g2_inv_1 in both input states"
set leakage [dict get [::broscil::char::leakage {sg13g2_inv_1} $corner $run 2 "leakage.test"] sg13g2_inv_1]

# Read the supply and input currents of one state from a run of its own
proc currents {value} {
    set deck [::broscil::decks::leakage sg13g2_inv_1 [::broscil::current_corner] [list A $value]]
    set log [run_ngspice [file join $::run state_$value] $deck]
    set found [::broscil::measure::read_log $log {supply input_a}]
    return [list [expr {-[dict get $found supply]}] [expr {-[dict get $found input_a]}]]
}

# Work out each state's power from the currents
foreach value {0 1} {
    lassign [currents $value] supply input
    set supply_power($value) [expr {1.2 * $supply * 1e12}]
    set all_power($value) [expr {1.2 * ($supply + $value * $input) * 1e12}]
    puts "leakage.test: A=$value supply [format %.4g $supply_power($value)] pW, all sources [format %.4g $all_power($value)] pW"
}

# Find the characteriser's figure of one state
proc figure {value} {
    foreach pair $::leakage {
        if {[lindex $pair 0] eq [list A $value]} {
            return [lindex $pair 1]
        }
    }
    error "no leakage figure for A=$value"
}

test leakage-1.1 {input high: the supply and the input's gate current} -body {
    figure 1
} -match near -result [list $all_power(1) 1e-6]

test leakage-1.2 {input low: the supply alone} -body {
    figure 0
} -match near -result [list $all_power(0) 1e-6]

test leakage-1.3 {the gate current of a high input is a tenth or more of the total} -body {
    expr {$all_power(1) > 1.1 * $supply_power(1)}
} -result 1

cleanupTests
