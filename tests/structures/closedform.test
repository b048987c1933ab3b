# Closed-form check of extracted resistance and capacitance

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Load the kit
# Its ITF and Magic rules are read; no test starts a tool.
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
::broscil::load_kit ihp-sg13g2
set stack [::broscil::kit_stack]
set kit_itf [dict get $stack path]
set scratch [file join $test_root build tests closedform]
file delete -force $scratch
file mkdir $scratch

# Hand values from the ITF
# Metal1 over the substrate: sum of thickness over permittivity, 0.4/8.85 + 0.4/3.95 +
# 0.04/6.5 + 0.64/4.1 = 0.308715 um; parallel plate 8.8541878e-3 / 0.308715 = 0.0286808
# fF/um2; equivalent height in Metal1's oxide (4.1) 4.1 * 0.308715 = 1.265731 um.
set epsilon [expr {4.1 * 8.8541878128e-3}]
set metal1_plate 0.0286808
set metal1_height 1.265731

# Define one structure alone
proc alone {args} {
    ::broscil::structure::clear
    ::broscil::closed::forget
    ::broscil::define_structure {*}$args
    return [::broscil::structure::get [lindex $args 0]]
}

# Make up a sidewall fit of Metal1 to Metal3
# The record's rule is 0.6 times the kit's value at the kit's offset, fitted to points of
# that rule itself; the kit's rule sits beside it, 67 % high.
proc made_up_sidewall {} {
    set sidewall [dict create]
    foreach layer {Metal1 Metal2 Metal3} {
        lassign [::broscil::closed::magic_sidewall $layer] value kit_offset
        set offset [expr {round($kit_offset / 0.01) * 0.01}]
        lassign [::broscil::structure::rules $layer] width minimum
        set factors {1.25 1.5 3 5}
        set spacings [lmap factor $factors {expr {$factor * $minimum}}]
        set couplings [lmap spacing $spacings {expr {0.6 * $value / ($spacing + $offset)}}]
        set fit [::broscil::sidewall::fit $spacings $couplings $minimum]
        set kit [::broscil::sidewall::errors $spacings $couplings $value $kit_offset]
        dict set sidewall $layer [dict merge $fit [dict create layer $layer width $width minimum $minimum factors $factors \
            spacings $spacings couplings $couplings kit_value $value kit_offset $kit_offset kit_values [dict get $kit values] \
            kit_errors [dict get $kit errors] kit_worst [dict get $kit worst] kit_worst_spacing [dict get $kit worst_spacing] \
            scope {{0.5 0.21 120.0 100.0 -0.1667} {0.5 3.2 10.0 10.5 0.05}}]]
    }
    return $sidewall
}
set sidewall [made_up_sidewall]
set written_rules [dict get [::broscil::write_magic_tech -rules $sidewall [file join $scratch tech]] extract]

# Make up extraction results
# The kit's rules give the same C unless told.
proc results {name resistance capacitance {kit ""}} {
    if {$kit eq ""} {
        set kit $capacitance
    }
    return [dict create $name [dict create resistance $resistance capacitance $capacitance kit_capacitance $kit]]
}

# Check one structure with made-up extracted figures
proc checked {resistance capacitance {kit ""}} {
    set name [dict get [lindex [::broscil::structure::all] 0] name]
    set check [::broscil::check_closed_form -results [results $name $resistance $capacitance $kit] -sidewall $::sidewall -rules $::written_rules]
    return [lindex [dict get $check rows] 0]
}

puts "closedform.test: closed forms by hand"

test closedform-1.1 {Metal1's equivalent height and plate over the substrate} -body {
    lassign [::broscil::closed::height $stack Metal1 substrate] height permittivity plate
    list [format %.6f $height] [format %.7f $plate]
} -result [list [format %.6f $metal1_height] [format %.7f $metal1_plate]]

test closedform-1.2 {Sakurai and Tamaru's line: Metal2 over a Metal1 plane} -body {
    # H = 0.5 um of oxide; W/H = 0.4, T/H = 0.98: 1.15 * 0.4 + 2.80 * 0.98^0.222
    # = 0.46 + 2.80 * 0.995525 = 3.247470, times 4.1 epsilon0 = 0.117890 fF/um
    dict get [::broscil::closed::sakurai_line 0.2 0.49 0.5 $epsilon] value
} -match near -result {0.117890 1e-5}

test closedform-1.3 {Sakurai and Tamaru's coupling: the design review's Metal2 case} -body {
    # W/H = 0.2/2.4, T/H = 0.49/2.4, S/H = 0.21/2.4: (0.0025 + 0.169458 - 0.07 * 0.702776)
    # * 26.16431 = 3.212036, times 4.1 epsilon0 = 0.116604 fF/um (design review DR-6: 0.117)
    dict get [::broscil::closed::sakurai_coupling 0.2 0.49 2.4 0.21 $epsilon] value
} -match near -result {0.116604 1e-4}

test closedform-1.4 {Yuan and Trick, wide: a 25 um Metal1 tile} -body {
    # a = 2H/T = 6.027292; ln(1 + a + sqrt(a (a + 2))) = 2.637847; 2 pi / 2.637847 = 2.381937
    # 25/1.265731 - 0.165912 + 2.381937 = 21.967385, times 4.1 epsilon0 = 0.797466 fF/um
    dict get [::broscil::closed::yuan_trick 25 0.42 $metal1_height $epsilon] value
} -match near -result {0.797466 1e-5}

test closedform-1.5 {Yuan and Trick, narrow: a 0.16 um Metal1 line} -body {
    # a = 2H/W = 15.821642; ln(...) = 3.514929; pi (1 - 0.0543 * 0.165912) / 3.514929 + 1.47
    # = 2.355731, times 4.1 epsilon0 = 0.0855182 fF/um
    dict get [::broscil::closed::yuan_trick 0.16 0.42 $metal1_height $epsilon] value
} -match near -result {0.0855182 1e-5}

test closedform-1.6 {Yuan and Trick's edge fringe: half the terms beyond the plate} -body {
    # (-0.165912 + 2.381937) / 2 = 1.108013, times 4.1 epsilon0 = 0.0402232 fF/um
    ::broscil::closed::yuan_trick_edge 0.42 $metal1_height $epsilon
} -match near -result {0.0402232 1e-5}

test closedform-1.7 {a straight Metal1 wire: squares by hand} -body {
    # 100 um and two 5 um leads at 0.16 um: 687.5 squares at 0.110 ohm = 75.625 ohm
    set entry [alone 1 -family serpentine -layer Metal1 -width_factor 1 -runs 1 -run_length 100]
    lindex [::broscil::closed::resistance $stack $entry] 0
} -match near -result {75.625 1e-9}

test closedform-1.8 {a straight Metal3 wire: squares, pads and via arrays by hand} -body {
    # (100 + 10) / 0.2 = 550 squares, less the 0.7 um of line in each pad (3.5 squares) and
    # plus half a square to each via array: 544 squares at 0.088 = 47.872 ohm; Via1 and Via2,
    # four of 9 ohm in parallel at each of two pins: 4 * 2.25 = 9 ohm; 56.872 ohm in all
    set entry [alone 1 -family serpentine -layer Metal3 -width_factor 1 -runs 1 -run_length 100]
    lindex [::broscil::closed::resistance $stack $entry] 0
} -match near -result {56.872 1e-9}

test closedform-1.9 {a folded Metal1 line counts 0.56 squares a corner} -body {
    # Runs 2 x 20 um plus two 5 um leads, one turn of pitch 2.16 um: (50 + 2.16) / 0.16
    # = 326.0 squares, less 0.44 at each of 2 corners: 325.12 squares = 35.7632 ohm
    set entry [alone 1 -family serpentine -layer Metal1 -width_factor 1 -runs 2 -run_length 20]
    lindex [::broscil::closed::resistance $stack $entry] 0
} -match near -result {35.7632 1e-9}

test closedform-1.10 {a 25 um Metal1 plate: plate, edge fringe and leads by hand} -body {
    # 625 um2 * 0.0286808 + 100 um * 0.0402232 + two 5 um leads * 0.0855182
    # = 17.92549 + 4.02232 + 0.85518 = 22.80299 fF
    set entry [alone 1 -family plate -layer Metal1 -tiles 1 -tile 25 -under substrate]
    lindex [::broscil::closed::capacitance $stack [::broscil::closed::parts $entry] closed] 0
} -match near -result {22.80299 1e-5}

test closedform-1.11 {Magic's Metal2 sidewall rule at 0.21 um as Magic applies it} -body {
    # defaultsidewall allm2 metal2 40.981 -0.033, the offset truncated to -0.03:
    # 40.981 / (0.21 - 0.03) = 227.672 aF/um
    lassign [::broscil::closed::magic_sidewall Metal2] value offset
    expr {$value / (0.21 + [::broscil::sidewall::magic_offset $offset])}
} -match near -result {227.672 1e-5}

test closedform-1.12 {the coupled section's charges balance (XR-2)} -body {
    # Metal2 at 0.21 um: the ground half lines at each wall take equal charge, and twice the
    # coupling per side leaves a small positive C to the substrate, under an isolated line's.
    set section [::broscil::closed::solve $stack {coupled Metal2 0.2 substrate 0.21}]
    set isolated [dict get [::broscil::closed::solve $stack {isolated Metal2 0.2 substrate}] value]
    set left [dict get $section charges left]
    set right [dict get $section charges right]
    set rest [expr {[dict get $section value] - 2.0 * [dict get $section coupling]}]
    puts [format "  coupling %.5f and %.5f fF/um a side, total %.5f, to the substrate %.5f" [expr {-$left}] [expr {-$right}] [dict get $section value] $rest]
    list [expr {abs($left / $right - 1.0) < 0.001}] [expr {$rest > 0 && $rest < $isolated}] \
        [expr {abs([dict get $section coupling] + $left) < 1e-12}]
} -result {1 1 1}

puts "closedform.test: second computation"

test closedform-2.1 {inside its range Sakurai and Tamaru's line is within 6 % of the 2-D solution} -body {
    # Metal2 over a Metal1 plane, W/H 0.4, T/H 0.98: the paper's stated accuracy is 6 %.
    ::broscil::closed::forget
    set formula [dict get [::broscil::closed::per_length $stack {isolated Metal2 0.2 Metal1}] value]
    set solved [dict get [::broscil::closed::solve $stack {isolated Metal2 0.2 Metal1}] value]
    puts [format "closedform.test: Sakurai and Tamaru %.5f fF/um, 2-D %.5f" $formula $solved]
    expr {abs($formula - $solved) / $solved < 0.06}
} -result 1

puts "closedform.test: ranges"

test closedform-3.1 {W/H just under 0.3 is outside Sakurai and Tamaru's line} -body {
    dict get [::broscil::closed::sakurai_line 0.2999 0.5 1.0 $epsilon] inside
} -result 0

test closedform-3.2 {W/H just over 0.3 is inside} -body {
    dict get [::broscil::closed::sakurai_line 0.3001 0.5 1.0 $epsilon] inside
} -result 1

test closedform-3.3 {T/H just over 30 is outside} -body {
    dict get [::broscil::closed::sakurai_line 1.0 30.001 1.0 $epsilon] inside
} -result 0

test closedform-3.4 {S/H just under 0.5 is outside the three lines} -body {
    dict get [::broscil::closed::sakurai_coupling 0.5 0.5 1.0 0.4999 $epsilon] inside
} -result 0

test closedform-3.5 {S/H just over 10 is outside the three lines} -body {
    dict get [::broscil::closed::sakurai_coupling 0.5 0.5 1.0 10.001 $epsilon] inside
} -result 0

test closedform-3.6 {coupled Metal2 lines over a Metal1 plane change range at S/H 0.5} -body {
    # H = 0.5 um, so S = 0.2499 um is just outside and 0.2501 um just inside.
    list [dict get [::broscil::closed::per_length $stack {coupled Metal2 0.2 Metal1 0.2499}] inside] \
        [dict get [::broscil::closed::per_length $stack {coupled Metal2 0.2 Metal1 0.2501}] inside]
} -result {0 1}

test closedform-3.7 {Yuan and Trick are never inside a range, and switch forms at W = T/2} -body {
    set narrow [::broscil::closed::yuan_trick 0.2099 0.42 1.0 $epsilon]
    set wide [::broscil::closed::yuan_trick 0.2101 0.42 1.0 $epsilon]
    list [dict get $narrow inside] [dict get $wide inside] \
        [string match "*this is W < T/2" [dict get $narrow range]] [string match "*this is W >= T/2" [dict get $wide range]]
} -result {0 0 1 1}

test closedform-3.7b {the minimum Metal3 line over the substrate is outside every formula} -body {
    # W/H 0.062, T/H 0.152: under Sakurai and Tamaru's 0.3, and Yuan and Trick are never inside.
    dict get [::broscil::closed::per_length $stack {isolated Metal3 0.2 substrate}] inside
} -result 0

test closedform-3.8 {a same-net array is in no formula's range and is compared with the 2-D solution} -body {
    alone 1 -family comb -layer Metal2 -fingers 3 -finger_length 24 -under plane
    set row [checked 80.0 10.0]
    list [dict get $row capacitance inside] [dict get $row capacitance reference]
} -result {0 solved}

test closedform-3.9 {coupled lines are compared with the 2-D solution, the closed form shown} -body {
    alone 1 -family coupled -layer Metal1 -spacing_factor 4 -runs 2 -run_length 20
    set row [checked 50.0 10.0]
    list [dict get $row capacitance inside] [dict get $row capacitance reference] \
        [string is double -strict [dict get $row capacitance closed_error]]
} -result {0 solved 1}

test closedform-3.10 {a plate's resistance is not compared, in writing} -body {
    alone 1 -family plate -layer Metal1 -tiles 1 -tile 25 -under substrate
    set row [checked 7.0 22.8]
    list [dict get $row resistance status] [dict get $row resistance reason]
} -result {{not compared} {spreading resistance of the tiles; the net is a lumped C (DR-9)}}

puts "closedform.test: limits"

# A straight Metal1 wire of 75.625 ohm and 0.16 um: outside every formula's range, so its
# C reference is the 2-D solution of its parts.
alone 1 -family serpentine -layer Metal1 -width_factor 1 -runs 1 -run_length 100
set wire_c [lindex [::broscil::closed::capacitance $stack [::broscil::closed::parts [::broscil::structure::get 1]] solved] 0]

test closedform-4.1 {R 2.01 % over the closed form misses} -body {
    dict get [checked [expr {75.625 * 1.0201}] $wire_c] resistance status
} -result miss

test closedform-4.2 {R 1.99 % over passes} -body {
    dict get [checked [expr {75.625 * 1.0199}] $wire_c] resistance status
} -result pass

test closedform-4.3 {R 2.01 % under misses} -body {
    dict get [checked [expr {75.625 * 0.9799}] $wire_c] resistance status
} -result miss

test closedform-4.4 {C 10.01 % over the 2-D solution misses} -body {
    set row [checked 75.625 [expr {$wire_c * 1.1001}]]
    list [dict get $row capacitance reference] [dict get $row capacitance status]
} -result {solved miss}

test closedform-4.5 {C 9.99 % over passes} -body {
    dict get [checked 75.625 [expr {$wire_c * 1.0999}]] capacitance status
} -result pass

test closedform-4.6 {C 10.01 % under misses} -body {
    dict get [checked 75.625 [expr {$wire_c * 0.8999}]] capacitance status
} -result miss

test closedform-4.7 {a miss is listed with its structure, figure and error} -body {
    set check [::broscil::check_closed_form -results [results s01 80.0 $wire_c] -sidewall $sidewall -rules $written_rules]
    lmap miss [dict get $check misses] {list [lindex $miss 0] [lindex $miss 1] [format %.4f [lindex $miss 2]]}
} -result {{s01 resistance 0.0579}}

test closedform-4.7b {a straight Metal3 wire extracted at its own 2-D value passes} -body {
    # Yuan and Trick give this line 25 % more; they are shown beside it, not compared.
    alone 1 -family serpentine -layer Metal3 -width_factor 1 -runs 1 -run_length 100
    set solved [lindex [::broscil::closed::capacitance $stack [::broscil::closed::parts [::broscil::structure::get 1]] solved] 0]
    set row [checked 56.872 $solved]
    list [dict get $row capacitance reference] [dict get $row capacitance status] [dict get $row capacitance inside]
} -result {solved pass 0}

test closedform-4.7c {parts inside a range take the closed form as the reference, 10.01 % over misses} -body {
    # A 100 um Metal2 line over a Metal1 plane, inside Sakurai and Tamaru: 11.7890 fF.
    set parts {{run {isolated Metal2 0.2 Metal1} 100.0}}
    set miss [::broscil::closed::compare_parts $stack comb $parts [expr {11.7890 * 1.1001}]]
    set pass [::broscil::closed::compare_parts $stack comb $parts [expr {11.7890 * 1.0999}]]
    list [dict get $miss reference] [dict get $miss status] [dict get $pass status]
} -result {closed miss pass}

test closedform-4.7d {coupled lines take the 2-D solution even inside a range} -body {
    set parts {{run {coupled Metal2 0.2 Metal1 0.3} 100.0}}
    set row [::broscil::closed::compare_parts $stack coupled $parts 10.0]
    list [dict get $row inside] [dict get $row reference]
} -result {1 solved}

test closedform-4.8 {a halving that moves C by 0.99 % passes} -body {
    dict get [::broscil::closed::prove {isolated Metal1 0.16 substrate} 0.09901 0.1] move
} -match near -result {0.99 1e-6}

test closedform-4.9 {a halving that moves C by 1.01 % fails} -body {
    ::broscil::closed::prove {isolated Metal1 0.16 substrate} 0.10101 0.1
} -returnCodes error -result {check_closed_form: halving the grid of isolated 0.16 um Metal1 over the substrate moves it -1.01 %, 1 % or more}

test closedform-4.10 {a halving that moves C by 1.01 % the other way fails too} -body {
    ::broscil::closed::prove {isolated Metal1 0.16 substrate} 0.09899 0.1
} -returnCodes error -match glob -result {check_closed_form: halving the grid of * moves it 1.01 %, 1 % or more}

test closedform-4.11 {doubling the open side of an isolated Metal3 line moves it under 1 %} -body {
    ::broscil::closed::forget
    set near [dict get [::broscil::closed::solve $stack {isolated Metal3 0.2 substrate}] value]
    set saved $::broscil::closed::margin_heights
    set ::broscil::closed::margin_heights [expr {2 * $saved}]
    ::broscil::closed::forget
    set far [dict get [::broscil::closed::solve $stack {isolated Metal3 0.2 substrate}] value]
    set ::broscil::closed::margin_heights $saved
    ::broscil::closed::forget
    puts [format "closedform.test: isolated Metal3 %.5f fF/um, open side doubled %.5f" $near $far]
    expr {abs($far - $near) / $far < 0.01}
} -result 1

puts "closedform.test: median and worst"

test closedform-5.1 {the worst is the largest absolute error, negative here} -body {
    set summary [::broscil::closed::summarise {{s01 0.05} {s02 -0.2} {s03 0.1}}]
    list [dict get $summary median] [dict get $summary worst] [dict get $summary worst_name]
} -result {0.1 -0.2 s02}

test closedform-5.2 {the same errors in the other order} -body {
    set summary [::broscil::closed::summarise {{s03 0.1} {s02 -0.2} {s01 0.05}}]
    list [dict get $summary median] [dict get $summary worst] [dict get $summary worst_name]
} -result {0.1 -0.2 s02}

test closedform-5.3 {a positive worst in both orders} -body {
    list [dict get [::broscil::closed::summarise {{a -0.1} {b 0.3}}] worst_name] \
        [dict get [::broscil::closed::summarise {{b 0.3} {a -0.1}}] worst_name]
} -result {b b}

test closedform-5.4 {the histogram bins from each low edge} -body {
    set text [::broscil::closed::histogram {-0.02 0.02 0.5 -0.6}]
    list [regexp {\-2 to 0 % \| # } $text] [regexp {2 to 5 % \| # } $text] \
        [regexp {50 and above % \| # } $text] [regexp {below -50 % \| # } $text]
} -result {1 1 1 1}

puts "closedform.test: inputs that must fail"

test closedform-6.1 {an ITF without Metal2 fails at the via that names it} -body {
    set text [string map [list "CONDUCTOR Metal2 " "\$ CONDUCTOR Metal2 "] [::broscil::read_text $kit_itf]]
    set path [::broscil::write_text [file join $scratch no_metal2.itf] $text]
    ::broscil::itf::read $path
} -returnCodes error -match glob -result {read_itf: * line * via Via2 names an unknown conductor Metal2}

test closedform-6.2 {a layer the stack lacks fails} -body {
    ::broscil::closed::height $stack Metal9 substrate
} -returnCodes error -match glob -result {the ITF * has no conductor Metal9}

test closedform-6.3 {an ITF without Via2 fails on a Metal3 structure} -body {
    set text [string map [list "VIA Via2 " "\$ VIA Via2 "] [::broscil::read_text $kit_itf]]
    set path [::broscil::write_text [file join $scratch no_via2.itf] $text]
    set broken [::broscil::itf::read $path]
    set entry [alone 1 -family serpentine -layer Metal3 -width_factor 1 -runs 1 -run_length 100]
    ::broscil::closed::resistance $broken $entry
} -returnCodes error -match glob -result {the ITF * has no via Via2}

test closedform-6.4 {results without a structure fail} -body {
    alone 1 -family serpentine -layer Metal1 -width_factor 1 -runs 1 -run_length 100
    ::broscil::check_closed_form -results [results s02 1.0 1.0] -sidewall $sidewall -rules $written_rules
} -returnCodes error -result {check_closed_form: the extraction has no result for s01}

test closedform-6.5 {a garbled figure fails} -body {
    ::broscil::check_closed_form -results [results s01 75.6 nan] -sidewall $sidewall -rules $written_rules
} -returnCodes error -result {check_closed_form: s01 has no capacitance figure}

test closedform-6.5b {a result without the kit's rules' C fails} -body {
    ::broscil::check_closed_form -results [dict create s01 [dict create resistance 75.6 capacitance 20.0]] -sidewall $sidewall -rules $written_rules
} -returnCodes error -result {check_closed_form: s01 has no kit_capacitance figure}

test closedform-6.6b {a check without the sidewall fit fails} -body {
    ::broscil::check_closed_form -results [results s01 75.6 20.0] -rules $written_rules
} -returnCodes error -result {check_closed_form: needs -sidewall from fit_sidewall_rules and -rules, the extraction rules that write_magic_tech wrote}

test closedform-6.6c {written rules that differ from the fit fail} -body {
    set other [dict get [::broscil::write_magic_tech -rules [dict replace $sidewall Metal2 {value 40.0 offset -0.03}] \
        [file join $scratch other]] extract]
    ::broscil::check_closed_form -results [results s01 75.6 20.0] -sidewall $sidewall -rules $other
} -returnCodes error -match glob -result {check_closed_form: */ihp-sg13g2-extract.tech gives Metal2 40.0000 / (s + -0.03) as Magic reads it, not the fit's *}

test closedform-6.6 {no results fail} -body {
    ::broscil::check_closed_form
} -returnCodes error -result {check_closed_form: needs -results from extract_structures}

test closedform-6.7 {a Magic rules file without the sidewall rule fails} -body {
    set path [::broscil::write_text [file join $scratch garbled.tech] "extract\n defaultsidewall allm2 metal2 forty\nend\n"]
    ::broscil::closed::magic_sidewall Metal2 $path
} -returnCodes error -result {the kit's Magic rules give no defaultsidewall rule for allm2 metal2}

test closedform-6.8 {a non-number error fails the summary} -body {
    ::broscil::closed::summarise {{s01 0.1} {s02 x}}
} -returnCodes error -result {closed form: s02 has error 'x', not a number}

puts "closedform.test: pending rows"

test closedform-7.1 {an unlisted miss and a stale row are both found} -body {
    set rows {{closed_form:s01:capacitance {C +20.0 % listed}} {closed_form:s09:resistance {R +3.0 % old}} {other:key {kept}}}
    ::broscil::pending::closed_form $rows {{s01 capacitance 0.2} {s02 capacitance -0.15}}
} -result {closed_form:s02:capacitance closed_form:s09:resistance {}}

test closedform-7.2 {a list that matches the misses passes} -body {
    ::broscil::pending::closed_form {{closed_form:s02:capacitance {C -15.4 % listed}}} {{s02 capacitance -0.15}}
} -result {{} {} {}}

test closedform-7.2b {a row whose error is off by more than half a point is wrong} -body {
    ::broscil::pending::closed_form {{closed_form:s23:capacitance {C +1.0 % listed}}} {{s23 capacitance 0.196}}
} -result {{} {} {{closed_form:s23:capacitance {C +19.6 %}}}}

test closedform-7.2c {a row without its error is wrong} -body {
    lindex [::broscil::pending::closed_form {{closed_form:s23:capacitance {misses}}} {{s23 capacitance 0.196}}] 2 0 0
} -result closed_form:s23:capacitance

test closedform-7.3 {the report marks an out-of-range closed form and lists the miss} -body {
    alone 9 -family coupled -layer Metal1 -spacing_factor 4 -runs 2 -run_length 20
    set check [::broscil::check_closed_form -results [results s09 35.5 20.0 33.0] -sidewall $sidewall -rules $written_rules]
    set path [::broscil::write_closed_form_report -command test -check $check -minutes 0.1 [file join $scratch closed-form.md]]
    set text [::broscil::read_text $path]
    list [regexp {\| 9 \| coupled \| Metal1 \|[^\n]*out of range\)[^\n]*\| 2-D \| C miss \|} $text] \
        [regexp {\| s09 \| capacitance \| [^\n]*sidewall rule at 0.72 um} $text]
} -result {1 1}

test closedform-7.4 {the report sets the kit's rules' C and error beside the record's} -body {
    # 33 fF against the same 2-D reference as the record's 20 fF
    set row [lindex [dict get $check rows] 0]
    set reference [dict get $row capacitance solved]
    set kit_error [format "%+.1f %%" [expr {100.0 * (33.0 / $reference - 1.0)}]]
    list [expr {[string first "| 33.00 | $kit_error |" $text] > 0}] [regexp {## Sidewall rules} $text] \
        [regexp {\| Metal1 \| 0.225, 0.27, 0.54, 0.9 \| [^\n]*\| 28.735 \| -0.057 \(-0.05\) \|} $text]
} -result {1 1 1}

test closedform-7.5 {the report gives the fit's spacings, the extrapolation to the minimum and the rule's scope} -body {
    list [regexp {at 1.25, 1.5, 3 and 5 times the minimum spacing} $text] \
        [regexp {an extrapolation 20 % below the nearest fit point, 1.25 times the minimum} $text] \
        [regexp {\| Metal2 \| 0.5 \| 0.21 \| 120.00 \| 100.00 \| -16.7 % \|} $text]
} -result {1 1 1}

puts "closedform.test: plates, junctions and suspects"

test closedform-8.1 {two Metal3 tiles: 150 um of open edge and 50 um facing each other} -body {
    # 2 * 625 um2 of plate, the open and facing edges at their 2-D fringe, a 2 um strap by
    # its area, two 5 um leads less the 0.7 um inside each via stack, and two stacks of a
    # Metal1 pad's area and a 0.7 um pad's open edges.
    set entry [alone 1 -family plate -layer Metal3 -tiles 2 -tile 25 -under substrate]
    set plate [lindex [::broscil::closed::height $stack Metal3 substrate] 2]
    set metal1 [lindex [::broscil::closed::height $stack Metal1 substrate] 2]
    set open [dict get [::broscil::closed::solve $stack {tile Metal3 25 substrate}] value]
    set facing [dict get [::broscil::closed::solve $stack {gap Metal3 25 substrate 2.0}] value]
    set line [dict get [::broscil::closed::solve $stack {isolated Metal3 0.2 substrate}] value]
    set pad [dict get [::broscil::closed::solve $stack {tile Metal3 0.7 substrate}] value]
    set sum [expr {2 * 625 * $plate + 150 * $open + 50 * $facing + 2 * 0.2 * $plate + (10 - 1.4) * $line \
        + 2 * (0.49 * $metal1 + 2.8 * $pad)}]
    set solved [lindex [::broscil::closed::capacitance $stack [::broscil::closed::parts $entry] solved] 0]
    list [expr {abs($solved - $sum) < 1e-9}] [expr {$facing < $open / 2}]
} -result {1 1}

test closedform-8.2 {a comb finger's root takes 0.15 to 0.17 squares off the spine} -body {
    # KLayout's extraction of the shuttle's combs shows 0.17 to 0.18 squares a finger.
    set value [::broscil::closed::junction 0.16 1.96]
    puts [format "closedform.test: junction %.4f squares" $value]
    expr {$value < -0.15 && $value > -0.17}
} -result 1

test closedform-8.3 {a comb's R counts its spine and each finger's root} -body {
    # 10 fingers at a 1.96 um pitch: a 19.6 um spine and two 5 um leads, 184.75 squares,
    # plus 10 roots, at 0.110 ohm a square.
    set entry [alone 1 -family comb -layer Metal1 -fingers 10 -finger_length 24 -under substrate]
    set root [::broscil::closed::junction 0.16 1.96]
    lindex [::broscil::closed::resistance $stack $entry] 0
} -match near -result [list [expr {0.110 * (29.6 / 0.16 + 10 * [::broscil::closed::junction 0.16 1.96])}] 1e-9]

# Describe a made-up miss for the suspect text
proc miss_row {name family layer under space error} {
    return [dict create name $name family $family layer $layer under $under space $space \
        capacitance [dict create error $error]]
}

test closedform-8.4 {a plate over a plane points at the overlap and side-overlap rules} -body {
    alone 24 -family plate -layer Metal2 -tiles 3 -tile 25 -under plane
    set rules [::broscil::closed::magic_rules $stack $sidewall]
    set text [::broscil::closed::suspect [miss_row s24 plate Metal2 Metal1 0.0 -0.12] $rules]
    list [regexp {overlap rate to a Metal1 plane -7 %} $text] [regexp {side-overlap rate to a Metal1 plane, beside a tile's open edge -3\d %} $text] \
        [regexp {to the substrate} $text]
} -result {1 1 0}

test closedform-8.5 {a plate over the substrate points at the area rate and the tile's edge} -body {
    alone 22 -family plate -layer Metal1 -tiles 1 -tile 25 -under substrate
    set rules [::broscil::closed::magic_rules $stack $sidewall]
    set text [::broscil::closed::suspect [miss_row s22 plate Metal1 substrate 0.0 -0.12] $rules]
    list [regexp {area rate to the substrate \+22 %} $text] [regexp {beside a tile's open edge -34 %} $text]
} -result {1 1}

test closedform-8.6 {coupled lines point at the record's sidewall rule at their own spacing} -body {
    # The made-up record is 0.6 * 28.735 / (0.72 - 0.06) = 26.12 aF/um against the 2-D 40.06:
    # -35 %; the kit's rule would be +8 %.
    alone 9 -family coupled -layer Metal1 -spacing_factor 4 -runs 2 -run_length 20
    set rules [::broscil::closed::magic_rules $stack $sidewall]
    ::broscil::closed::suspect [miss_row s09 coupled Metal1 substrate 0.72 0.2] $rules
} -result {Magic's sidewall rule at 0.72 um -35 %, fitted as value / (spacing + offset) at 1.25, 1.5, 3 and 5 times the minimum spacing}

test closedform-8.7 {a sidewall rule holds the record's and the kit's values} -body {
    # Kit: 28.735 / (0.72 - 0.05) = 42.888 aF/um, the offset as Magic applies it;
    # record: 0.6 * 28.735 / 0.66 = 26.123
    set rules [::broscil::closed::magic_rules $stack $sidewall]
    set rule [lindex $rules [lsearch -exact [lmap rule $rules {dict get $rule tag}] sidewall:0.72]]
    list [format %.3f [dict get $rule magic]] [format %.3f [dict get $rule kit]]
} -result {26.123 42.888}

test closedform-8.8 {coupled lines on a layer with no fitted rule fail} -body {
    ::broscil::closed::magic_rules $stack [dict remove $sidewall Metal1]
} -returnCodes error -result {closed form: no fitted sidewall rule for Metal1}

test closedform-8.9 {a Metal1 miss over the substrate names the Trench question} -body {
    alone 1 -family serpentine -layer Metal1 -width_factor 1 -runs 2 -run_length 20
    set rules [::broscil::closed::magic_rules $stack $sidewall]
    ::broscil::closed::suspect [miss_row s01 serpentine Metal1 substrate 2.0 0.14] $rules
} -match glob -result {Magic's area rate to the substrate +22 %;*; open: which side of the ITF's Trench layer the substrate lies}

cleanupTests
