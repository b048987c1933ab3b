# Internal energy of one arc from a simulated supply current

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

setup_characteriser
set run [file join $test_root build tests energy]
set slew 0.0966
set load 0.0234
puts "energy.test: sg13g2_inv_1 A to Y at $slew ns, $load pF"
set point [inverter_point $run $slew $load]
set window [dict get $point window]
set figures [dict get $point figures]

# Write the supply current at every time step
set deck [string map [list "\n.end\n" "\n.control\nset wr_singlescale\nrun\nwrdata current.txt i(vdd)\n.endc\n.end\n"] [dict get $point deck]]
run_ngspice [file join $run waveform] $deck
set samples {}
foreach line [split [::broscil::read_text [file join $run waveform current.txt]] \n] {
    if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} {
        lappend samples [lindex $line 0] [lindex $line 1]
    }
}

# Integrate a current by trapezoids between two times
proc charge {samples from to} {
    set total 0.0
    set previous_time ""
    foreach {time current} $samples {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            set slope [expr {($current - $previous_current) / ($time - $previous_time)}]
            set current_start [expr {$previous_current + $slope * ($start - $previous_time)}]
            set current_end [expr {$previous_current + $slope * ($end - $previous_time)}]
            set total [expr {$total + 0.5 * ($current_start + $current_end) * ($end - $start)}]
        }
        set previous_time $time
        set previous_current $current
    }
    return $total
}

# Read the current at one time
proc current_at {samples at} {
    foreach {time current} $samples {
        if {$time >= $at} {
            return $current
        }
    }
    error "no sample at $at"
}

# Read the supply's leakage at an operating point
# Each edge's window is charged the leakage of the state it leads to.
proc supply_current {pin value} {
    set deck [::broscil::decks::leakage sg13g2_inv_1 [::broscil::current_corner] [list $pin $value]]
    set log [run_ngspice [file join $::run leakage_$value] $deck]
    return [expr {-[dict get [::broscil::measure::read_log $log {supply input_a}] supply]}]
}

# Work out both edges' energies from the waveform
# The input rises first, so the output falls on the first edge and rises on the second.
set vdd 1.2
set t0 [expr {[dict get $window t0] * 1e-9}]
set t1 [expr {$t0 + [dict get $window first] * 1e-9}]
set tstop [expr {$t1 + [dict get $window second] * 1e-9}]
set leak_high [supply_current A 1]
set leak_low [supply_current A 0]
set fall_hand [expr {$vdd * (-[charge $samples $t0 $t1] - $leak_high * ($t1 - $t0)) * 1e12}]
set rise_hand [expr {($vdd * (-[charge $samples $t1 $tstop] - $leak_low * ($tstop - $t1)) - $load * 1e-12 * $vdd * $vdd) * 1e12}]
puts "energy.test: rise [format %.6g $rise_hand] pJ from the waveform, [format %.6g [dict get $figures energy_rise]] pJ from the characteriser"
puts "energy.test: fall [format %.6g $fall_hand] pJ from the waveform, [format %.6g [dict get $figures energy_fall]] pJ from the characteriser"

test energy-1.1 {rising output energy from the waveform, load CV2 taken off} -body {
    dict get $figures energy_rise
} -match near -result [list $rise_hand 0.01]

test energy-1.2 {falling output energy from the waveform, no CV2 taken off} -body {
    # Compared to 1 % of the rising energy, since the falling one lies near zero
    expr {abs([dict get $figures energy_fall] - $fall_hand) < 0.01 * abs($rise_hand)}
} -result 1

test energy-1.3 {the rising edge's supply charge exceeds the load's C VDD} -body {
    expr {-[charge $samples $t1 $tstop] > $load * 1e-12 * $vdd}
} -result 1

cleanupTests
