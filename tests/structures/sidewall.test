# Sidewall rules fitted to the 2-D solution

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

::broscil::load_kit ihp-sg13g2
set scratch [file join $test_root build tests sidewall]
file delete -force $scratch
file mkdir $scratch
set kit_extract [::broscil::kit_file magic_extract]
set kit_tech [::broscil::kit_file magic_tech]

# Make couplings from a rule
proc rule_points {value offset spacings} {
    return [lmap spacing $spacings {expr {$value / ($spacing + $offset)}}]
}

# Count the lines of two texts that differ
proc differing {first second} {
    set first [split $first \n]
    set second [split $second \n]
    if {[llength $first] != [llength $second]} {
        return "lengths [llength $first] and [llength $second]"
    }
    set found {}
    foreach a $first b $second number [lsearch -all $first *] {
        if {$a ne $b} {
            lappend found [expr {$number + 1}]
        }
    }
    return $found
}

puts "sidewall.test: the fit"

test sidewall-1.1 {the fit recovers a made-up value and negative offset} -body {
    # 45 / (s - 0.03) at 0.315, 0.63, 1.26 and 2.1 um: 159.57, 75.00, 36.59 and 21.74 aF/um
    set spacings {0.315 0.63 1.26 2.1}
    set fit [::broscil::sidewall::fit $spacings [rule_points 45.0 -0.03 $spacings] 0.21]
    list [format %.6f [dict get $fit value]] [format %.6f [dict get $fit offset]] [expr {abs([dict get $fit worst]) < 1e-9}]
} -result {45.000000 -0.030000 1}

test sidewall-1.2 {the fit recovers a made-up value and positive offset} -body {
    set spacings {0.27 0.54 1.08 1.8}
    set fit [::broscil::sidewall::fit $spacings [rule_points 34.5 0.13 $spacings] 0.18]
    list [format %.6f [dict get $fit value]] [format %.6f [dict get $fit offset]]
} -result {34.500000 0.130000}

test sidewall-1.3 {the fit's offset lies on Magic's 0.01 um grid} -body {
    # The best continuous offset is 0.137; Magic would truncate it to 0.13.
    set spacings {0.315 0.63 1.26 2.1}
    set fit [::broscil::sidewall::fit $spacings [rule_points 47.0 0.137 $spacings] 0.21]
    set steps [expr {[dict get $fit offset] / 0.01}]
    list [expr {abs($steps - round($steps)) < 1e-9}] [expr {abs([dict get $fit offset] - 0.137) <= 0.01}] \
        [expr {abs([dict get $fit worst]) < 0.01}]
} -result {1 1 1}

test sidewall-1.3b {Magic's reading of written offsets} -body {
    # Measured with Magic 8.3.629 on Metal2 pairs: -0.033 and -0.035 read as -0.03, -0.03 as
    # -0.02, 0.245 and 0.24 as 0.24, 0.29 as 0.29; the kit's -0.057 is applied as -0.05.
    lmap offset {-0.033 -0.035 -0.03 0.245 0.24 0.29 -0.057 0.005} {format %.2f [::broscil::sidewall::magic_offset $offset]}
} -result {-0.03 -0.03 -0.02 0.24 0.24 0.29 -0.05 0.00}

test sidewall-1.3c {a written offset reads back as the fitted one} -body {
    set back {}
    foreach offset {-0.15 -0.06 -0.03 -0.01 0.0 0.13 0.24 0.29 0.3} {
        set written [::broscil::sidewall::written_offset $offset]
        lappend back [expr {abs([::broscil::sidewall::magic_offset $written] - $offset) < 1e-9}]
    }
    list [format %.3f [::broscil::sidewall::written_offset -0.03]] [format %.3f [::broscil::sidewall::written_offset 0.24]] $back
} -result {-0.035 0.245 {1 1 1 1 1 1 1 1 1}}

test sidewall-1.3d {an offset off Magic's grid has no written form} -body {
    ::broscil::sidewall::written_offset 0.237
} -returnCodes error -result {sidewall rule: offset 0.237 um is off Magic's 0.01 um grid}

test sidewall-1.4 {a rule's error at one spacing in closed form} -body {
    # 40 / (0.5 + 0.1) = 66.667 against 60: +11.11 %
    dict get [::broscil::sidewall::errors {0.5} {60.0} 40.0 0.1] worst
} -match near -result {0.111111 1e-5}

test sidewall-1.5 {the worst error is the largest by size, in both orders} -body {
    # Rule 1 / s against couplings 2 % and 5 % off, each order of spacings and of sizes
    proc worst_of {spacings errors} {
        set couplings [lmap spacing $spacings error $errors {expr {1.0 / $spacing / (1.0 + $error)}}]
        set found [::broscil::sidewall::errors $spacings $couplings 1.0 0.0]
        list [format %.4f [dict get $found worst]] [dict get $found worst_spacing]
    }
    list [worst_of {0.3 0.6} {0.02 -0.05}] [worst_of {0.6 0.3} {-0.05 0.02}] \
        [worst_of {0.3 0.6} {0.05 -0.02}] [worst_of {0.6 0.3} {-0.02 0.05}]
} -result {{-0.0500 0.6} {-0.0500 0.6} {0.0500 0.3} {0.0500 0.3}}

test sidewall-1.6 {a fit with two spacings is refused} -body {
    ::broscil::sidewall::fit {0.63 1.26} {75.0 36.59} 0.21
} -returnCodes error -result {sidewall fit: needs at least three spacings, not 2}

test sidewall-1.6b {three made-up points of 42.211 / (s + 0.16) at Metal2: the fit within 0.5 % of the closed form} -body {
    # At 1.25, 1.5 and 3 times 0.21 um. Two points of value / (s + offset) give
    # offset = (c2 s2 - c1 s1) / (c1 - c2) and value = c1 (s1 + offset).
    set spacings {0.2625 0.315 0.63}
    lassign [rule_points 42.211 0.16 $spacings] c1 - c3
    lassign $spacings s1 - s3
    set offset [expr {($c3 * $s3 - $c1 * $s1) / ($c1 - $c3)}]
    set value [expr {$c1 * ($s1 + $offset)}]
    set fit [::broscil::sidewall::fit $spacings [rule_points 42.211 0.16 $spacings] 0.21]
    puts [format "  closed form %.4f / (s + %.4f), fit %.4f / (s + %.4f)" $value $offset [dict get $fit value] [dict get $fit offset]]
    list [expr {abs([dict get $fit value] / $value - 1.0) < 0.005}] [expr {abs([dict get $fit offset] / $offset - 1.0) < 0.005}]
} -result {1 1}

test sidewall-1.7 {a spacing just below the minimum is refused} -body {
    ::broscil::sidewall::fit {0.2099 0.63 1.26} {160.0 75.0 36.59} 0.21
} -returnCodes error -result {sidewall fit: spacing 0.2099 um lies below the minimum, 0.21 um}

test sidewall-1.8 {a spacing at the minimum is taken} -body {
    set fit [::broscil::sidewall::fit {0.21 0.63 1.26} [rule_points 45.0 -0.03 {0.21 0.63 1.26}] 0.21]
    format %.4f [dict get $fit value]
} -result {45.0000}

test sidewall-1.9 {a garbled coupling is refused} -body {
    ::broscil::sidewall::fit {0.315 0.63 1.26} {abc 75.0 36.59} 0.21
} -returnCodes error -match glob -result {sidewall fit: spacing '0.315' with coupling 'abc' is not a pair*}

test sidewall-1.10 {couplings that grow with spacing have no fit} -body {
    ::broscil::sidewall::fit {0.315 0.63 1.26} {20.0 30.0 40.0} 0.21
} -returnCodes error -match glob -result {sidewall fit: the best offset lies at the edge of its search*}

::broscil::structure::clear
namespace eval ::broscil [list source [file join $test_root structures shuttle.tcl]]

test sidewall-1.11 {each factor the shuttle draws is refused (XR-2)} -body {
    lmap factor {1 2 4} {
        catch {::broscil::sidewall::check_factors [list 1.5 $factor 3]} message
        set message
    }
} -result {{fit_sidewall_rules: the shuttle draws coupled lines at 1 times the minimum spacing, so the fit may not use it (XR-2)} {fit_sidewall_rules: the shuttle draws coupled lines at 2 times the minimum spacing, so the fit may not use it (XR-2)} {fit_sidewall_rules: the shuttle draws coupled lines at 4 times the minimum spacing, so the fit may not use it (XR-2)}}

test sidewall-1.11b {1.25 times the minimum spacing is taken} -body {
    ::broscil::sidewall::check_factors {1.25 1.5 3 5}
} -result {}

test sidewall-1.12 {a fit below the minimum spacing is refused} -body {
    ::broscil::fit_sidewall_rules -layers Metal2 -factors {0.9 3 6}
} -returnCodes error -result {fit_sidewall_rules: spacing factor '0.9' is not a number of at least 1}

test sidewall-1.13 {a fit on two spacing factors is refused} -body {
    ::broscil::fit_sidewall_rules -layers Metal2 -factors {1.25 3}
} -returnCodes error -result {fit_sidewall_rules: the spacing factors '1.25 3' are not a list of three or more}

test sidewall-1.14 {garbled spacing factors are refused} -body {
    # The second list opens a brace that it never closes.
    set garbled "1.25 [format %c 123]3 5"
    list [catch {::broscil::fit_sidewall_rules -layers Metal2 -factors {1.25 x 3}} first] $first \
        [catch {::broscil::fit_sidewall_rules -layers Metal2 -factors $garbled} second] [string match "*'$garbled' are not a list of three or more" $second]
} -result {1 {fit_sidewall_rules: spacing factor 'x' is not a number of at least 1} 1 1}

puts "sidewall.test: the technology writer"

set rules [dict create Metal1 {value 34.5 offset 0.13} Metal2 {value 47.07 offset 0.23} Metal3 {value 52.56 offset 0.3}]
set written [::broscil::write_magic_tech -rules $rules [file join $scratch tech]]

test sidewall-2.1 {the writer replaces exactly the three nominal sidewall lines} -body {
    # The kit's nominal block holds Metal1 at line 212, Metal2 at 238 and Metal3 at 269;
    # the other variants' sidewall lines stay.
    # The header is four lines and one line per replaced rule.
    set text [::broscil::read_text [dict get $written extract]]
    set body [join [lrange [split $text \n] 7 end] \n]
    list [differing [::broscil::read_text $kit_extract] $body] [lrange [split $text \n] 0 2]
} -match glob -result {{212 238 269} {{# Generated by Broscil's write_magic_tech from *} *}}

test sidewall-2.2 {the written Metal2 line holds the fitted value and offset half a step out} -body {
    set text [::broscil::read_text [dict get $written extract]]
    list [regexp -line -all {^\s*defaultsidewall\s+allm2 metal2 47.0700 0.235$} $text] \
        [::broscil::closed::magic_sidewall Metal2 [dict get $written extract]]
} -result {1 {47.0700 0.235}}

test sidewall-2.3 {the kit's file is left as it was} -body {
    ::broscil::closed::magic_sidewall Metal2 $kit_extract
} -result {40.981 -0.033}

test sidewall-2.4 {the main file includes the written rules once and the kit's others by path} -body {
    set lines [split [::broscil::read_text [dict get $written tech]] \n]
    set includes [lsearch -all -inline -regexp $lines {^\s*include\s}]
    set kit_folder [file dirname $kit_tech]
    list [llength $includes] [llength [lsearch -all $includes "include [file rootname [dict get $written extract]]"]] \
        [llength [lsearch -all $includes "include $kit_folder/*"]] \
        [differing [::broscil::read_text $kit_tech] [join [lrange $lines 2 end] \n]]
} -result {4 1 3 {626 631 642 690}}

test sidewall-2.5 {rules with no nominal sidewall line for a layer fail} -body {
    set text [::broscil::read_text $kit_extract]
    regsub -line {^\s*defaultsidewall\s+allm2 metal2 40.981 -0.033\s*$} $text "" cut
    ::broscil::sidewall::replace $cut $rules
} -returnCodes error -result {Magic rules: no nominal defaultsidewall line for Metal2}

test sidewall-2.6 {a garbled sidewall line fails} -body {
    set text [::broscil::read_text $kit_extract]
    regsub -line {^(\s*defaultsidewall\s+allm3 metal3) 37.679 -0.045\s*$} $text {\1 37.679 abc} garbled
    ::broscil::sidewall::replace $garbled $rules
} -returnCodes error -result {Magic rules line 269: the Metal3 sidewall line is garbled: defaultsidewall    allm3 metal3 37.679 abc}

test sidewall-2.7 {a second nominal sidewall line for a layer fails} -body {
    set text [::broscil::read_text $kit_extract]
    regsub -line {^(\s*defaultsidewall\s+allm1 metal1 28.735 -0.057)\s*$} $text "\\1\n\\1" doubled
    ::broscil::sidewall::replace $doubled $rules
} -returnCodes error -result {Magic rules line 213: a second nominal sidewall line for Metal1}

test sidewall-2.7b {a sidewall line in a block the nominal style shares fails} -body {
    # Move the Metal2 line into a block of variants (),(lvs)
    set text [::broscil::read_text $kit_extract]
    regsub -line {^\s*defaultsidewall\s+allm2 metal2 40.981 -0.033\s*$} $text "" cut
    set shared [string map [list "variants (lvs)\n" "variants (),(lvs)\n defaultsidewall    allm2 metal2 40.981 -0.033\nvariants (lvs)\n"] $cut]
    ::broscil::sidewall::replace $shared $rules
} -returnCodes error -match glob -result {Magic rules line *: a Metal2 sidewall line in a block that the nominal style shares with others}

test sidewall-2.8 {an offset off Magic's 0.01 um grid fails} -body {
    ::broscil::sidewall::replace [::broscil::read_text $kit_extract] [dict create Metal2 {value 47.07 offset 0.235}]
} -returnCodes error -result {write_magic_tech: the Metal2 rule's offset 0.235 um is off Magic's 0.01 um grid}

test sidewall-2.9 {a rule without a value fails} -body {
    ::broscil::sidewall::replace [::broscil::read_text $kit_extract] [dict create Metal2 {offset 0.23}]
} -returnCodes error -result {write_magic_tech: the Metal2 rule has no numeric value}

puts "sidewall.test: Magic on a Metal2 pair, second computation"

# Fit Metal2 and extract pairs with the written and the kit's technology
set fitted [::broscil::fit_sidewall_rules -layers Metal2]
set fitted_tech [dict get [::broscil::write_magic_tech -rules $fitted [file join $scratch fitted]] tech]
set fit [dict get $fitted Metal2]

test sidewall-3.1 {Magic with the written rules at a fitted spacing agrees with the fitted rule within 2 %} -body {
    # 100 um at 0.63 um, three minimum spacings
    set magic [::broscil::sidewall::pair [file join $scratch pair-0.63] Metal2 0.2 0.63 100.0 $fitted_tech]
    set rule [expr {100.0 * [dict get $fit value] / (0.63 + [dict get $fit offset]) / 1000.0}]
    puts "  fitted rule [format %.5f $rule] fF, Magic $magic fF"
    expr {$magic / $rule}
} -match near -result {1.0 0.02}

test sidewall-3.2 {Magic with the kit's technology at 0.21 um gives the kit's rule as applied} -body {
    # defaultsidewall allm2 metal2 40.981 -0.033, applied as -0.03: 100 um * 40.981 / 0.18 um
    # = 22.767 fF; the offset as written would give 23.153 fF, 1.7 % more.
    ::broscil::sidewall::pair [file join $scratch pair-kit] Metal2 0.2 0.21 100.0 ""
} -match near -result {22.767 0.005}

test sidewall-3.3 {Magic reads a negative and a positive written offset as fitted at 0.21 um} -body {
    # 40 / (0.21 - 0.03) * 100 um = 22.222 fF and 40 / (0.21 + 0.24) * 100 um = 8.8889 fF
    set found {}
    foreach offset {-0.03 0.24} {
        set tech [dict get [::broscil::write_magic_tech -rules [dict create Metal2 [dict create value 40.0 offset $offset]] \
            [file join $scratch offset$offset]] tech]
        lappend found [format %.4f [::broscil::sidewall::pair [file join $scratch pair$offset] Metal2 0.2 0.21 100.0 $tech]]
    }
    set found
} -result {22.2222 8.8889}

test sidewall-3.4 {the written technology leaves the ground capacitance as the kit's} -body {
    set record [::broscil::read_text [file join $scratch pair-0.63 pair.spice]]
    set kit_pair [::broscil::sidewall::pair [file join $scratch pair-kit-0.63] Metal2 0.2 0.63 100.0 ""]
    set kit_text [::broscil::read_text [file join $scratch pair-kit-0.63 pair.spice]]
    regexp -line {^C\S+ a sub (\S+)$} $record -> a
    regexp -line {^C\S+ a sub (\S+)$} $kit_text -> b
    list $a [expr {$a eq $b}]
} -match glob -result {*f 1}

test sidewall-3.5 {check_magic_tech passes the written rules and reports each pair} -body {
    set checked [::broscil::check_magic_tech -rules $fitted -tech $fitted_tech [file join $scratch check]]
    set pair [dict get $checked Metal2 pair_record]
    list [dict get $pair spacing] [expr {abs([dict get $pair error]) < 0.005}] [expr {abs([dict get $checked Metal2 pair_kit error]) < 0.005}]
} -result {0.21 1 1}

test sidewall-3.6 {check_magic_tech fails a technology that does not hold the fit} -body {
    # 40 / (0.21 + 0.24) against about 42.2 / (0.21 + 0.16): 22 % less coupling
    set other [dict get [::broscil::write_magic_tech -rules [dict create Metal2 {value 40.0 offset 0.24}] [file join $scratch other]] tech]
    ::broscil::check_magic_tech -rules $fitted -tech $other [file join $scratch check-other]
} -returnCodes error -match glob -result {check_magic_tech: Magic couples the Metal2 record pair at 0.21 um with * fF, -2?.?? % off the rule's * fF; it does not read the rule as fitted}

test sidewall-3.7 {the fit takes 1.25, 1.5, 3 and 5 minimum spacings} -body {
    puts "  Metal2: [format %.3f [dict get $fit value]] aF / (s [format %+.2f [dict get $fit offset]] um), errors [lmap error [dict get $fit errors] {format %+.2f%% [expr {100 * $error}]}]"
    lmap spacing [dict get $fit spacings] {format %g $spacing}
} -result {0.2625 0.315 0.63 1.05}

test sidewall-3.8 {an isolated pair's coupling at 0.21 um against the parallel plate of its facing sides} -body {
    # Metal2 is 0.49 um thick in oxide of 4.1: 8.854 aF/um * 4.1 * 0.49 / 0.21 = 84.7 aF/um
    # between the faces alone; fringe adds to it, and twice the plate would mean both sides counted.
    set row [lindex [dict get $fit scope] 0]
    lassign $row width spacing coupling rule error
    set conductor [::broscil::itf::conductor [::broscil::kit_stack] Metal2]
    set plate [expr {8.854 * 4.1 * [dict get $conductor thickness] / $spacing}]
    puts [format "  0.5 um pair at %g um: %.2f aF/um, faces alone %.2f aF/um, fitted rule %+.1f %%" $spacing $coupling $plate [expr {100.0 * $error}]]
    list $width $spacing [expr {$coupling / $plate > 1.0 && $coupling / $plate < 2.0}] [format %.4f [expr {($rule - $coupling) / $coupling - $error}]]
} -result {0.5 0.21 1 0.0000}

cleanupTests
