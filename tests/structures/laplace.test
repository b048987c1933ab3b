# Two-dimensional Laplace solver

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set stack [::broscil::itf::read [file join $pdk_root ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]]
set epsilon0 8.8541878128e-3

# Make evenly spaced grid lines
proc even {low high step} {
    set lines {}
    set count [expr {int(round(($high - $low) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend lines [expr {$low + $index * $step}]
    }
    return $lines
}

# Make a two-plate section with two dielectrics
# Plates 1 um wide, 0.5 um apart: 0.2 um of permittivity 4 over 0.3 um of permittivity 2.
proc plates {} {
    return [dict create x [even 0 1 0.05] z [::broscil::laplace::mesh {0 0.1 0.3 0.6 0.7} {} 0.02 0.02] \
        layers {{0 0.3 4.0} {0.3 0.7 2.0}} \
        conductors {{top 1 {box 0 0.6 1 0.7}} {bottom_plate 0 {box 0 0 1 0.1}}}]
}

# Return the complete elliptic integral of the first kind
# K(k) = pi / (2 AGM(1, k')). The mean converges quadratically: ten steps reach double
# precision for any modulus up to 0.999999.
proc elliptic_k {modulus} {
    set arithmetic 1.0
    set geometric [expr {sqrt(1.0 - $modulus * $modulus)}]
    for {set step 0} {$step < 10} {incr step} {
        lassign [list [expr {($arithmetic + $geometric) / 2.0}] [expr {sqrt($arithmetic * $geometric)}]] \
            arithmetic geometric
    }
    return [expr {acos(-1) / (2.0 * $arithmetic)}]
}

# Return the capacitance between two thin coplanar strips in fF/um
# Conformal mapping: C = epsilon K(k') / K(k), k = s / (s + 2 w), for strips of zero thickness.
proc coplanar_capacitance {width gap permittivity} {
    set modulus [expr {double($gap) / ($gap + 2.0 * $width)}]
    set complement [expr {sqrt(1.0 - $modulus * $modulus)}]
    return [expr {$permittivity * $::epsilon0 * [elliptic_k $complement] / [elliptic_k $modulus]}]
}

# Make a quarter section of two coplanar strips in a dielectric of 3.9
# The strips lie in the plane x = 0 at +1 V and -1 V, the gap centred on z = 0. Their plane is
# a mirror and the mid-plane an equipotential, so the quarter holds one strip at 1 V over
# the grounded bottom, and the strip's charge is the pair's C. The far walls stand 50 um off.
proc coplanar_strips {width gap} {
    set far 50.0
    set low [expr {$gap / 2.0}]
    set high [expr {$low + $width}]

    # Add keys at distances growing threefold
    # mesh grades each key interval in 400 equal steps, so a long interval beside a fine
    # line comes out coarse at that line; shorter intervals keep the grading.
    set xkeys [list 0.0 $far]
    set zkeys [list 0.0 $low $high $far]
    for {set distance 0.01} {$high + $distance < $far} {set distance [expr {3.0 * $distance}]} {
        lappend xkeys $distance
        lappend zkeys [expr {$high + $distance}]
    }

    # Draw the strip with no thickness
    # Its box lies beyond the mirror wall, so that only its face on the wall holds nodes,
    # as the closed form assumes. A strip w/100 thick read 1.7 % high at the 0.21 um gap.
    return [dict create \
        x [::broscil::laplace::mesh $xkeys {0.0} 0.001 2.0 1.15] \
        z [::broscil::laplace::mesh $zkeys [list $low $high] 0.001 2.0 1.15] \
        layers [list [list 0.0 $far 3.9]] ground_bottom 1 \
        conductors [list [list strip 1 [list box -0.001 $low 0.0 $high]]]]
}

puts "laplace.test: analytic cases"

test laplace-1.1 {two plates through two dielectrics give the series parallel plate} -body {
    # epsilon0 / (0.2 / 4 + 0.3 / 2) for 1 um of width: 8.8541878e-3 / 0.2 = 0.044271 fF/um
    dict get [::broscil::laplace::solve [plates]] energy_capacitance
} -match near -result [list [expr {$epsilon0 / 0.2}] 0.02]

test laplace-1.2 {the charge on the plates agrees with the field energy} -body {
    set result [::broscil::laplace::solve [plates]]
    expr {[dict get $result charge_capacitance] / [dict get $result energy_capacitance]}
} -match near -result {1.0 1e-6}

test laplace-1.3 {a coaxial line of radii 1 and 2 gives 2 pi epsilon / ln 2} -body {
    # One quarter between symmetry walls; 2 pi epsilon0 / ln 2 = 0.080261 fF/um.
    set lines [even 0 2.2 0.05]
    set section [dict create x $lines z $lines layers {{0 3 1.0}} \
        conductors {{inner 1 {disc 0 0 1}} {outer 0 {beyond 0 0 2}}}]
    expr {4.0 * [dict get [::broscil::laplace::solve $section] energy_capacitance]}
} -match near -result [list [expr {2.0 * acos(-1) * $epsilon0 / log(2.0)}] 0.02]

test laplace-1.4 {a coaxial line with a permittivity of 3.9 scales by 3.9} -body {
    set lines [even 0 2.2 0.05]
    set section [dict create x $lines z $lines layers {{0 3 3.9}} \
        conductors {{inner 1 {disc 0 0 1}} {outer 0 {beyond 0 0 2}}}]
    expr {4.0 * [dict get [::broscil::laplace::solve $section] energy_capacitance]}
} -match near -result [list [expr {3.9 * 2.0 * acos(-1) * $epsilon0 / log(2.0)}] 0.02]

test laplace-1.5 {two conductors of one name add their charges} -body {
    # The top plate drawn as two halves: the same 0.044271 fF/um as laplace-1.1.
    set section [plates]
    dict set section conductors {{top 1 {box 0 0.6 0.5 0.7}} {top 1 {box 0.5 0.6 1 0.7}} {bottom_plate 0 {box 0 0 1 0.1}}}
    dict get [::broscil::laplace::solve $section] charges top
} -match near -result [list [expr {$epsilon0 / 0.2}] 0.02]

puts "laplace.test: grid"

test laplace-2.1 {mesh keeps every key and is fine at a refined coordinate} -body {
    set lines [::broscil::laplace::mesh {0 0.5 2} {0.5} 0.01 0.2]
    set index [lsearch -real $lines 0.5]
    list [expr {[lsearch -real $lines 0] == 0}] [expr {$index > 0}] [expr {[lindex $lines end] == 2}] \
        [expr {[lindex $lines $index] - [lindex $lines $index-1] < 0.02}] \
        [expr {[lindex $lines end] - [lindex $lines end-1] <= 0.2 + 1e-9}]
} -result {1 1 1 1 1}

test laplace-2.2 {halving puts a line in every interval} -body {
    ::broscil::laplace::halve {0 1 3}
} -result {0 0.5 1 2.0 3}

test laplace-2.3 {halving the grid of a coupled Metal2 section moves C less than 1 %} -body {
    # A 0.2 um line between grounded 0.2 um lines 0.21 um away, over the substrate.
    set section [::broscil::laplace::wire_section $stack -layer Metal2 -width 0.82 \
        -lines {{left 0 0 0.1} {line 1 0.31 0.51} {right 0 0.72 0.82}}]
    set coarse [dict get [::broscil::laplace::solve $section] energy_capacitance]
    dict set section x [::broscil::laplace::halve [dict get $section x]]
    dict set section z [::broscil::laplace::halve [dict get $section z]]
    set fine [dict get [::broscil::laplace::solve $section] energy_capacitance]
    puts [format "laplace.test: coupled Metal2 %.5f fF/um, halved %.5f" $coarse $fine]
    expr {abs($fine - $coarse) / $fine < 0.01}
} -result 1

test laplace-2.4 {a wide plate over the substrate tends to the ITF parallel plate} -body {
    # A 40 um Metal1 half plate between symmetry walls, no open side: no fringe.
    set section [::broscil::laplace::wire_section $stack -layer Metal1 -width 40 -lines {{plate 1 0 40}}]
    expr {[dict get [::broscil::laplace::solve $section] energy_capacitance] / 40.0}
} -match near -result [list [::broscil::itf::plate $stack 0.0 1.48] 0.005]

puts "laplace.test: second computations"

test laplace-2.5 {a thin wide strip in air matches Hammerstad and Jensen within 1 %} -body {
    # W/H 10, T/H 0.01: u1 = u + (t / pi) ln(1 + 4e / (t coth^2 sqrt(6.517 u))), f = 6 +
    # (2 pi - 6) exp(-(30.666 / u1)^0.7528), C / epsilon0 = 2 pi / ln(f / u1 + sqrt(1 + 4 / u1^2))
    set pi [expr {acos(-1)}]
    set u 10.0
    set t 0.01
    set u1 [expr {$u + $t / $pi * log(1.0 + 4.0 * exp(1.0) / ($t * pow(1.0 / tanh(sqrt(6.517 * $u)), 2)))}]
    set f [expr {6.0 + (2.0 * $pi - 6.0) * exp(-pow(30.666 / $u1, 0.7528))}]
    set formula [expr {2.0 * $pi / log($f / $u1 + sqrt(1.0 + 4.0 / ($u1 * $u1)))}]
    set section [dict create x [::broscil::laplace::mesh {0 5 40} {5} 0.005 2.0] \
        z [::broscil::laplace::mesh {0 1 1.01 40} {1 1.01} 0.005 2.0] layers {{0 40 1.0}} ground_bottom 1 \
        conductors {{strip 1 {box 0 1 5 1.01}}}]
    set solved [expr {2.0 * [dict get [::broscil::laplace::solve $section] energy_capacitance] / $epsilon0}]
    puts [format "laplace.test: strip C/epsilon0 %.4f, Hammerstad and Jensen %.4f" $solved $formula]
    expr {$solved / $formula}
} -match near -result {1.0 0.01}

test laplace-2.6 {a sheet's square L corner counts 0.559 squares within 0.01} -body {
    # Two arms of 4 squares on a corner square; the corner's conformal-mapping value is 0.559.
    set port 0.125
    set section [dict create \
        x [::broscil::laplace::mesh [list -4.125 -4 0 1] {0 1} 0.025 0.5 1.2] \
        z [::broscil::laplace::mesh [list 0 1 5 5.125] {0 1} 0.025 0.5 1.2] \
        layers [list [list -10 100 [expr {1.0 / $epsilon0}]]] \
        media {{-4.125 0 1 1} {0 0 1 5.125}} \
        conductors {{a 1 {box -4.125 0 -4 1}} {b 0 {box 0 5 1 5.125}}}]
    set squares [expr {1.0 / [dict get [::broscil::laplace::solve $section] energy_capacitance]}]
    puts [format "laplace.test: L corner %.4f squares" [expr {$squares - 8.0}]]
    expr {abs($squares - 8.0 - 0.559) < 0.01}
} -result 1

test laplace-2.7 {a straight sheet between ports at its ends is length over width} -body {
    set section [dict create \
        x [::broscil::laplace::mesh {-0.1 0 3 3.1} {0 3} 0.05 0.2] z [::broscil::laplace::mesh {0 0.5} {} 0.05 0.05] \
        layers [list [list -1 1 [expr {1.0 / $epsilon0}]]] media {{-0.1 0 3.1 0.5}} \
        conductors {{a 1 {box -0.1 0 0 0.5}} {b 0 {box 3 0 3.1 0.5}}}]
    expr {1.0 / [dict get [::broscil::laplace::solve $section] energy_capacitance]}
} -match near -result {6.0 1e-6}

puts "laplace.test: inputs that must fail"

test laplace-3.1 {grid lines out of order fail} -body {
    set section [plates]
    dict set section x {0 0.5 0.4 1}
    ::broscil::laplace::solve $section
} -returnCodes error -result {laplace solve: grid lines must be numbers in ascending order}

test laplace-3.2 {a cell with no dielectric fails} -body {
    set section [plates]
    dict set section layers {{0 0.3 4.0}}
    ::broscil::laplace::solve $section
} -returnCodes error -match glob -result {laplace solve: no dielectric holds z = * um}

test laplace-3.3 {a garbled shape fails} -body {
    set section [plates]
    dict set section conductors {{top 1 {box 0 0.6 1}}}
    ::broscil::laplace::solve $section
} -returnCodes error -match glob -result {laplace solve: a shape is *}

test laplace-3.4 {a conductor between grid lines fails} -body {
    set section [plates]
    dict set section conductors {{top 1 {box 0.01 0.61 0.02 0.615}}}
    ::broscil::laplace::solve $section
} -returnCodes error -result {laplace solve: no grid node lies on a conductor}

test laplace-3.5 {a section with no driven conductor fails} -body {
    set section [plates]
    dict set section conductors {{top 0 {box 0 0.6 1 0.7}} {bottom_plate 0 {box 0 0 1 0.1}}}
    ::broscil::laplace::solve $section
} -returnCodes error -result {laplace solve: no conductor is driven}

test laplace-3.6 {a section without grid lines fails} -body {
    set section [plates]
    dict unset section z
    ::broscil::laplace::solve $section
} -returnCodes error -result {laplace solve: the section has no z}

test laplace-3.7 {a line outside the section's width fails} -body {
    ::broscil::laplace::wire_section $stack -layer Metal2 -width 1 -lines {{line 1 0.5 1.5}}
} -returnCodes error -result {wire_section: line line from 0.5 to 1.5 does not lie inside 0 to 1 um}

test laplace-3.8 {a layer the ITF lacks fails} -body {
    ::broscil::laplace::wire_section $stack -layer Metal9 -width 1 -lines {{line 1 0 0.1}}
} -returnCodes error -match glob -result {the ITF * has no conductor Metal9}

puts "laplace.test: coplanar strips in closed form"

test laplace-4.1 {the elliptic integral K(0) is pi / 2} -body {
    elliptic_k 0.0
} -match near -result [list [expr {acos(-1) / 2.0}] 1e-12]

test laplace-4.2 {the elliptic integral K(1 / sqrt 2) is 1.854074677} -body {
    elliptic_k [expr {sqrt(0.5)}]
} -match near -result {1.854074677 1e-9}

test laplace-4.3 {coplanar strips 0.2 um wide, 0.21 um apart, match the closed form within 1 %} -body {
    # Measured 0.05344 fF/um against 0.05323, 0.38 % high: 0.14 % on a halved grid, and far
    # walls at 100 um moved it 0.001 %.
    set solved [dict get [::broscil::laplace::solve [coplanar_strips 0.2 0.21]] charges strip]
    puts [format "laplace.test: strips 0.21 um apart %.5f fF/um, closed form %.5f" \
        $solved [coplanar_capacitance 0.2 0.21 3.9]]
    set solved
} -match near -result [list [coplanar_capacitance 0.2 0.21 3.9] 0.01]

test laplace-4.4 {coplanar strips 0.2 um wide at twice the gap match the closed form within 1 %} -body {
    # Measured 0.04370 fF/um against 0.04356, 0.33 % high: 0.12 % on a halved grid.
    set solved [dict get [::broscil::laplace::solve [coplanar_strips 0.2 0.42]] charges strip]
    puts [format "laplace.test: strips 0.42 um apart %.5f fF/um, closed form %.5f" \
        $solved [coplanar_capacitance 0.2 0.42 3.9]]
    set solved
} -match near -result [list [coplanar_capacitance 0.2 0.42 3.9] 0.01]

cleanupTests
