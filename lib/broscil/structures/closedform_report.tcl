# Closed-form report

namespace eval ::broscil {
    namespace export write_closed_form_report
}

namespace eval ::broscil::closed {}

# Draw a text histogram of errors in percent
proc ::broscil::closed::histogram {errors} {
    set edges {-50 -20 -10 -5 -2 0 2 5 10 20 50}
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach error $errors {
        set bin 0
        foreach edge $edges {
            if {100.0 * $error >= $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set lines {}
    set labels [list "below -50"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "50 and above"
    foreach label $labels count $counts {
        lappend lines [format "%12s %% | %-30s %d" $label [string repeat # $count] $count]
    }
    return [join $lines \n]
}

# Compare Magic's rules with the ITF and the 2-D solution
# For each layer the structures use: the area rate against the parallel plate to the
# substrate; the fringe rate against a minimum line's 2-D edge and, where a plate lies on
# the substrate, a tile's; for a plane below, the overlap and side-overlap rates against
# the parallel plate to it and the 2-D edges over it; the sidewall rule against the 2-D
# coupling per side at each coupled spacing drawn. Each rule has the value of the extraction
# of record (the fitted sidewall rules of the sidewall dict, the kit's other rules) and the
# kit's. A tag names each for the suspect text.
proc ::broscil::closed::magic_rules {stack sidewall} {
    set rules {}
    set keys [section_keys]
    set layers [lsort -unique [lmap entry [::broscil::structure::all] {
        expr {[dict get $entry family] eq "none" ? [continue] : [dict get $entry layer]}
    }]]
    foreach layer $layers {
        set types [::broscil::extract::magic_types $layer]
        lassign [::broscil::extract::rates $layer] area edge
        lassign [height $stack $layer substrate] - - plate
        set width [dict get [::broscil::itf::conductor $stack $layer] width]
        lappend rules [dict create layer $layer tag area:substrate rule "area rate to the substrate" \
            magic $area reference [expr {1000.0 * $plate}] unit "aF/um2" source "ITF parallel plate"]
        set line [list isolated $layer $width substrate]
        set fringe [expr {([dict get [solve $stack $line] value] - $plate * $width) / 2.0}]
        lappend rules [dict create layer $layer tag line:substrate rule "fringe rate to the substrate, beside a minimum line's edge" \
            magic $edge reference [expr {1000.0 * $fringe}] unit "aF/um" source "2-D isolated line of [format %g $width] um"]
        foreach key [lsort -unique $keys] {
            if {[lindex $key 0] eq "tile" && [lindex $key 1] eq $layer && [lindex $key 3] eq "substrate" && [lindex $key 2] > 1.0} {
                lappend rules [dict create layer $layer tag tile:substrate rule "fringe rate to the substrate, beside a tile's open edge" \
                    magic $edge reference [expr {1000.0 * [dict get [solve $stack $key] value]}] unit "aF/um" \
                    source "2-D edge of a [format %g [lindex $key 2]] um tile"]
            }
        }

        # Compare the rules to a plane below
        set below [dict get $::broscil::structure::below $layer]
        if {$below ne "" && [lsearch -index 3 $keys $below] >= 0} {
            set lower [::broscil::extract::magic_types $below]
            set overlap [::broscil::extract::magic_rule [concat defaultoverlap $types $lower] 1]
            set side [::broscil::extract::magic_rule [concat defaultsideoverlap $types $lower] 1]
            lassign [height $stack $layer $below] - - plate_below
            lappend rules [dict create layer $layer tag area:plane rule "overlap rate to a $below plane" \
                magic $overlap reference [expr {1000.0 * $plate_below}] unit "aF/um2" source "ITF parallel plate"]
            set line [list isolated $layer $width $below]
            if {$line in $keys} {
                set fringe [expr {([dict get [solve $stack $line] value] - $plate_below * $width) / 2.0}]
                lappend rules [dict create layer $layer tag line:plane rule "side-overlap rate to a $below plane, beside a minimum line's edge" \
                    magic $side reference [expr {1000.0 * $fringe}] unit "aF/um" source "2-D isolated line of [format %g $width] um"]
            }
            foreach key [lsort -unique $keys] {
                if {[lindex $key 0] eq "tile" && [lindex $key 1] eq $layer && [lindex $key 3] eq $below} {
                    lappend rules [dict create layer $layer tag tile:plane rule "side-overlap rate to a $below plane, beside a tile's open edge" \
                        magic $side reference [expr {1000.0 * [dict get [solve $stack $key] value]}] unit "aF/um" \
                        source "2-D edge of a [format %g [lindex $key 2]] um tile"]
                }
            }
        }

        # Compare the sidewall rules at each coupled spacing
        lassign [magic_sidewall $layer] kit_value kit_offset
        set kit_offset [::broscil::sidewall::magic_offset $kit_offset]
        set coupled [lmap key [lsort -unique $keys] {
            expr {[lindex $key 0] eq "coupled" && [lindex $key 1] eq $layer ? $key : [continue]}
        }]
        if {[llength $coupled] && ![dict exists $sidewall $layer]} {
            ::broscil::fail "closed form: no fitted sidewall rule for $layer"
        }
        foreach key $coupled {
            set space [lindex $key 4]
            set fitted [dict get $sidewall $layer]
            lappend rules [dict create layer $layer tag sidewall:[format %g $space] rule "sidewall rule at [format %g $space] um" \
                magic [expr {[dict get $fitted value] / ($space + [dict get $fitted offset])}] \
                kit [expr {$kit_value / ($space + $kit_offset)}] \
                reference [expr {1000.0 * [dict get [solve $stack $key] coupling]}] \
                unit "aF/um" source "2-D coupling per side in the alternating section" factors [dict get $fitted factors]]
        }
    }

    # Give the other rules the kit's value as their own
    return [lmap rule $rules {
        expr {[dict exists $rule kit] ? $rule : [dict replace $rule kit [dict get $rule magic]]}
    }]
}

# Write spacing factors as a phrase
proc ::broscil::closed::factor_text {factors} {
    set words [lmap factor $factors {format %g $factor}]
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Name the side suspected of a capacitance miss
# Each family points at the Magic rules that set most of its C: the sidewall rule at a
# coupled line's spacing; the area and fringe rules over what lies under the rest, beside
# a line's edge or a tile's. Lines with neighbours of their own net also point at Magic's
# fringe shielding, which no rule shows alone.
proc ::broscil::closed::suspect {row rules} {
    set under [expr {[dict get $row under] eq "substrate" ? "substrate" : "plane"}]
    switch -- [dict get $row family] {
        coupled {
            set tags [list sidewall:[format %g [dict get $row space]]]
        }
        plate {
            set tags [list area:$under tile:$under]
        }
        default {
            set tags [list area:$under line:$under]
        }
    }
    set found {}
    set matched {}
    foreach rule $rules {
        if {[dict get $rule layer] eq [dict get $row layer] && [dict get $rule tag] in $tags} {
            lappend matched $rule
            set change [expr {([dict get $rule magic] - [dict get $rule reference]) / [dict get $rule reference]}]
            lappend found [format "Magic's %s %+.0f %%" [dict get $rule rule] [expr {100.0 * $change}]]
        }
    }
    if {![llength $found]} {
        ::broscil::fail "closed form: no Magic rule to name for [dict get $row name]"
    }
    set text [join $found {; }]
    if {[dict get $row family] in {serpentine comb}} {
        append text "; Magic's fringe shielding between the net's own [expr {[dict get $row family] eq "comb" ? "fingers" : "folds"}]"
    }
    if {[dict get $row family] eq "coupled"} {
        append text ", fitted as value / (spacing + offset) at [factor_text [dict get [lindex $matched 0] factors]] times the minimum spacing"
    }
    if {[dict get $row layer] eq "Metal1" && $under eq "substrate" && [dict get $row family] ne "coupled"} {
        append text "; open: which side of the ITF's Trench layer the substrate lies"
    }
    return $text
}

# Write the closed-form report
proc ::broscil::write_closed_form_report {args} {
    lassign [parse_args write_closed_form_report $args {-command -check -minutes} {}] options positional
    if {[llength $positional] != 1} {
        fail "write_closed_form_report: give one file"
    }
    foreach key {-command -check -minutes} {
        if {![dict exists $options $key]} {
            fail "write_closed_form_report: needs $key"
        }
    }
    set check [dict get $options -check]
    set stack [kit_stack]
    set sidewall [dict get $check sidewall]
    set rules [closed::magic_rules $stack $sidewall]
    set rows [dict get $check rows]

    # Join the report's sections
    return [write_lines write_closed_form_report [lindex $positional 0] \
        [closed_form_method [dict get $options -command] [dict get $options -minutes] $rows] \
        [closed_form_structures $rows] \
        [closed_form_families $rows] \
        [closed_form_sidewall $sidewall] \
        [closed_form_formulas $stack $rows] \
        [closed_form_magic_rules $rules] \
        [closed_form_grid [dict get $check proofs]] \
        [closed_form_misses $rows [dict get $check misses] $rules]]
}

# Write the title, the method and the limits
proc ::broscil::closed_form_method {command minutes rows} {
    set lines {}
    lappend lines "# Closed-form check of the extraction" ""
    lappend lines "This report was written by `$command`, run [run_stamp]; the check took [format %.1f $minutes] minutes. It compares each structure's extracted R (KLayout pex) and C (Magic with Broscil's fitted sidewall rules, the extraction of record) with values computed from the kit's typical ITF stack, and sets the C of Magic with the kit's own rules beside it as a comparison that is not judged. Every figure below comes from that run." ""
    lappend lines "| Figure | Reference | Limit |"
    lappend lines "|---|---|---|"
    set in_range [llength [lmap row $rows {expr {[dict get $row family] ne "none" && [dict get $row capacitance reference] eq "closed" ? 1 : [continue]}}]]
    lappend lines "| R of serpentines, coupled lines and comb spines | sheet resistance times centre-line squares, a square corner at 0.56 squares, a comb finger's root at its 2-D junction squares, plus the via arrays at the ITF's RPV | 2 % |"
    lappend lines "| R of plates | not compared: spreading resistance of the tiles, and the net is a lumped C (design review DR-9) | none |"
    lappend lines "| C of coupled lines | Broscil's 2-D Laplace solution of the ITF cross-section (design review DR-6) | 10 % |"
    lappend lines "| C of the other families | the closed form where every part's formula is inside its range, else the 2-D solution | 10 % |"
    lappend lines ""
    lappend lines "$in_range of the [expr {[llength $rows] - 1}] structures lie wholly inside a formula's range (Sakurai and Tamaru's as usually quoted; the papers were not read here). Serpentines and combs have neighbours of their own net, which no formula holds; a plate's edges have no formula inside a range, and its tiles face each other across the straps' gaps; Yuan and Trick's range was not read here, so their values are never inside. Where no closed form is inside its range, it stands beside the 2-D reference without a bound, and the cross-section table below compares each formula with the 2-D solution of the same section." ""
    lappend lines "A structure's C is the sum of its parts: runs, turns, leads, fingers and spines, each its drawn length times a cross-section's C per length; tiles, straps and via stacks, each a parallel plate through the ITF's dielectrics plus its edges' fringe. A tile's edge facing the next tile takes the fringe of that facing section; a strap between tiles counts its area only; a via stack counts the Metal1 pad's area and the top pad's edges, and the lead inside it is taken off. Closed forms take one homogeneous dielectric: the stack under a conductor becomes the permittivity the conductor is embedded in, at the height that keeps the parallel plate. The 2-D solution holds the whole ITF stack, the substrate at its base as ground, and symmetry walls at the section's sides; finger tips, corners and junctions, which are 3-D, are left out of both. The error is extracted over reference, less one." ""
    return $lines
}

# Tabulate every structure
proc ::broscil::closed_form_structures {rows} {
    set lines [section "Structures" "C is the extraction of record; the kit's rules' C and its error against the same reference are the comparison." "No. | Family | Layer | R (ohm) | R closed | R error | C (fF) | C closed | closed error | C 2-D | 2-D error | C, kit's rules | its error | Reference | Verdict"]
    foreach row $rows {
        set r [dict get $row resistance]
        set c [dict get $row capacitance]
        if {[dict get $row family] eq "none"} {
            lappend lines "| [dict get $row number] | none | - | - | - | not compared: no wire | - | - | - | - | - | - | - | none | not compared |"
            continue
        }
        if {[dict get $r status] eq "not compared"} {
            set rtext [list [format %.2f [dict get $r extracted]] - "not compared"]
        } else {
            set rtext [list [format %.2f [dict get $r extracted]] [format %.2f [dict get $r closed]] [format "%+.2f %%" [expr {100.0 * [dict get $r error]}]]]
        }
        set closed_error [format "%+.1f %%" [expr {100.0 * [dict get $c closed_error]}]]
        if {![dict get $c inside]} {
            set closed_error "($closed_error, out of range)"
        }
        set verdicts {}
        foreach figure {resistance capacitance} letter {R C} {
            if {[dict get $row $figure status] eq "miss"} {
                lappend verdicts "$letter miss"
            }
        }
        set verdict [expr {[llength $verdicts] ? [join $verdicts {, }] : "pass"}]
        lappend lines [format "| %d | %s | %s | %s | %s | %s | %.2f | %.2f | %s | %.2f | %+.1f %% | %.2f | %+.1f %% | %s | %s |" \
            [dict get $row number] [dict get $row family] [dict get $row layer] {*}$rtext \
            [dict get $c extracted] [dict get $c closed] $closed_error [dict get $c solved] \
            [expr {100.0 * [dict get $c solved_error]}] [dict get $c kit_extracted] [expr {100.0 * [dict get $c kit_error]}] \
            [expr {[dict get $c reference] eq "closed" ? "closed form" : "2-D"}] $verdict]
    }
    lappend lines ""
    return $lines
}

# Summarise each family
# Returns the family table and the histograms of R, C and the kit's C.
proc ::broscil::closed_form_families {rows} {
    set lines [section "Families" "Median of the absolute errors, and the worst error with its structure." "Family | Structures | R median | R worst | C reference | C median | C worst | C median, kit's rules | C worst, kit's rules"]
    set all_r {}
    set all_c {}
    set all_kit {}
    foreach family {serpentine coupled comb plate} {
        set r_pairs {}
        set c_pairs {}
        set kit_pairs {}
        set references {}
        foreach row $rows {
            if {[dict get $row family] ne $family} {
                continue
            }
            if {[dict get $row resistance status] ne "not compared"} {
                lappend r_pairs [list [dict get $row name] [dict get $row resistance error]]
                lappend all_r [dict get $row resistance error]
            }
            lappend c_pairs [list [dict get $row name] [dict get $row capacitance error]]
            lappend all_c [dict get $row capacitance error]
            lappend kit_pairs [list [dict get $row name] [dict get $row capacitance kit_error]]
            lappend all_kit [dict get $row capacitance kit_error]
            lappend references [expr {[dict get $row capacitance reference] eq "closed" ? "closed form" : "2-D"}]
        }
        if {![llength $c_pairs]} {
            continue
        }
        if {[llength $r_pairs]} {
            set summary [closed::summarise $r_pairs]
            set r_text [list [format "%.2f %%" [expr {100.0 * [dict get $summary median]}]] [format "%+.2f %% (%s)" [expr {100.0 * [dict get $summary worst]}] [dict get $summary worst_name]]]
        } else {
            set r_text {"not compared" "not compared"}
        }
        set summary [closed::summarise $c_pairs]
        set kit [closed::summarise $kit_pairs]
        lappend lines [format "| %s | %d | %s | %s | %s | %.1f %% | %+.1f %% (%s) | %.1f %% | %+.1f %% (%s) |" $family [llength $c_pairs] {*}$r_text \
            [join [lsort -unique $references] {, }] [expr {100.0 * [dict get $summary median]}] \
            [expr {100.0 * [dict get $summary worst]}] [dict get $summary worst_name] \
            [expr {100.0 * [dict get $kit median]}] [expr {100.0 * [dict get $kit worst]}] [dict get $kit worst_name]]
    }
    lappend lines ""
    lappend lines "Errors of R against the closed form, in percent:" "" "```" [closed::histogram $all_r] "```" ""
    lappend lines "Errors of C against each structure's reference, in percent:" "" "```" [closed::histogram $all_c] "```" ""
    lappend lines "The same with the kit's rules:" "" "```" [closed::histogram $all_kit] "```" ""
    return $lines
}

# Write the sidewall rules and their scope
proc ::broscil::closed_form_sidewall {sidewall} {
    set lines {}

    # Show the sidewall fit
    lappend lines "## Sidewall rules" ""
    set factors [lsort -real -unique [concat {*}[lmap {layer fit} $sidewall {dict get $fit factors}]]]
    set nearest [lindex $factors 0]
    lappend lines "Magic couples facing edges of one layer at value / (spacing + offset) aF per um. For each layer, Broscil's rule is fitted by least squares in relative error to the coupling per side of the 2-D solution of the shuttle's alternating section: minimum-width signal and ground lines over the substrate, at [closed::factor_text $factors] times the minimum spacing. The shuttle draws coupled lines at 1, 2 and 4 times the minimum, which the fit never sees; the structures above judge it there (design review XR-1, XR-2). [format "The coupled lines at the minimum spacing are an extrapolation %.0f %% below the nearest fit point, %g times the minimum." [expr {100.0 * ($nearest - 1.0) / $nearest}] $nearest] Only the nominal sidewall lines of Metal1 to Metal3 differ from the kit's rules in the technology this run wrote." ""
    lappend lines "Magic truncates an offset toward zero to 0.01 um, and reads a negative one that lies on that grid one step nearer zero; the fit takes its offset on the grid, the written file holds it half a step further out, and the kit's offsets are applied as Magic reads them (in brackets)." ""
    lappend lines "| Layer | Fit spacings (um) | Fitted value (aF) | Fitted offset (um) | Worst error over the fit | Kit's value (aF) | Kit's offset (um) | Kit's worst error there |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {layer fit} $sidewall {
        lappend lines [format "| %s | %s | %.3f | %+.2f | %+.2f %% at %g um | %.3f | %+.3f (%+.2f) | %+.1f %% at %g um |" $layer \
            [join [lmap spacing [dict get $fit spacings] {format %g $spacing}] {, }] [dict get $fit value] [dict get $fit offset] \
            [expr {100.0 * [dict get $fit worst]}] [dict get $fit worst_spacing] [dict get $fit kit_value] [dict get $fit kit_offset] \
            [sidewall::magic_offset [dict get $fit kit_offset]] [expr {100.0 * [dict get $fit kit_worst]}] [dict get $fit kit_worst_spacing]]
    }
    lappend lines ""

    # Show Magic's reading of each rule
    if {[llength [lmap {layer fit} $sidewall {expr {[dict exists $fit pair_record] ? 1 : [continue]}}]]} {
        lappend lines "Magic on two minimum-width lines at the minimum spacing, with the written and with the kit's rules, against each rule as Magic applies it; a pair more than 0.5 % off stops the run." ""
        lappend lines "| Layer | Spacing (um) | Length (um) | Magic, written rules (fF) | Fitted rule (fF) | Difference | Magic, kit's rules (fF) | Kit's rule (fF) | Difference |"
        lappend lines "|---|---|---|---|---|---|---|---|---|"
        dict for {layer fit} $sidewall {
            if {![dict exists $fit pair_record]} {
                continue
            }
            set record [dict get $fit pair_record]
            set kit [dict get $fit pair_kit]
            lappend lines [format "| %s | %g | %g | %.4f | %.4f | %+.3f %% | %.4f | %.4f | %+.3f %% |" $layer [dict get $record spacing] \
                [dict get $record length] [dict get $record magic] [dict get $record rule] [expr {100.0 * [dict get $record error]}] \
                [dict get $kit magic] [dict get $kit rule] [expr {100.0 * [dict get $kit error]}]]
        }
        lappend lines ""
    }
    lappend lines "| Layer | Spacing (um) | Minimum spacings | 2-D coupling per side (aF/um) | Fitted rule | its error | Kit's rule | its error |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {layer fit} $sidewall {
        foreach spacing [dict get $fit spacings] factor [dict get $fit factors] coupling [dict get $fit couplings] \
            value [dict get $fit values] error [dict get $fit errors] kit [dict get $fit kit_values] kit_error [dict get $fit kit_errors] {
            lappend lines [format "| %s | %g | %g | %.2f | %.2f | %+.2f %% | %.2f | %+.1f %% |" $layer $spacing $factor $coupling \
                $value [expr {100.0 * $error}] $kit [expr {100.0 * $kit_error}]]
        }
    }
    lappend lines ""

    # Show the rule's scope
    lappend lines "The rule is the shuttle's, not a general rule of the layer: it is fitted to minimum-width lines among grounded neighbours, and Magic applies it to facing edges whatever the width. Two isolated lines over the substrate, wider than the fit's, one at 1 V, solved in 2-D in this run, against the fitted rule:" ""
    lappend lines "| Layer | Width (um) | Spacing (um) | 2-D coupling (aF/um) | Fitted rule (aF/um) | Rule's error |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {layer fit} $sidewall {
        foreach row [dict get $fit scope] {
            lassign $row width spacing coupling rule error
            lappend lines [format "| %s | %g | %g | %.2f | %.2f | %+.1f %% |" $layer $width $spacing $coupling $rule [expr {100.0 * $error}]]
        }
    }
    lappend lines ""
    return $lines
}

# Name the formulas and their ranges
# Returns the formulas' table and the cross-sections', each closed form beside its 2-D solution.
proc ::broscil::closed_form_formulas {stack rows} {
    set lines [section "Formulas and ranges" "Each structure's closed form, by part: the formula, its range and this structure's ratios. H is the equivalent height defined above." "No. | Part and formula | Range, and here"]
    foreach row $rows {
        if {[dict get $row family] eq "none"} {
            continue
        }
        dict for {part range} [dict get $row capacitance formulas] {
            lappend lines "| [dict get $row number] | $part | $range |"
        }
    }
    lappend lines ""

    # Compare each section's closed form with its 2-D solution
    lappend lines {*}[section "Cross-sections" "Each cross-section of the parts above: its 2-D solution, its closed form and the formula's range. An edge's figure is its fringe per length beyond the parallel plate." "Section | 2-D (fF/um) | Closed form (fF/um) | Formula | Inside its range | Closed over 2-D"]
    foreach key [closed::section_keys] {
        set solved [dict get [closed::solve $stack $key] value]
        set form [closed::value $stack $key closed]
        set difference [expr {$solved > 0 ? [format "%+.1f %%" [expr {100.0 * ([dict get $form value] - $solved) / $solved}]] : "-"}]
        lappend lines [format "| %s | %.5f | %.5f | %s | %s | %s |" [closed::describe $key] $solved [dict get $form value] \
            [dict get $form formula] [expr {[dict get $form inside] ? "yes" : "no"}] $difference]
    }
    lappend lines ""
    return $lines
}

# Compare Magic's rules
proc ::broscil::closed_form_magic_rules {rules} {
    set lines [section "Magic's rules" "Magic's rules set the extracted C. Each rule of the extraction of record and of the kit's technology beside the value it stands for, from the ITF or from the 2-D solution of this run. Only the sidewall rules differ between the two." "Layer | Rule | Record | Kit's | Reference | Source | Record's difference | Kit's difference"]
    foreach rule $rules {
        set unit [dict get $rule unit]
        lappend lines [format "| %s | %s | %.2f %s | %.2f %s | %.2f %s | %s | %+.0f %% | %+.0f %% |" [dict get $rule layer] [dict get $rule rule] \
            [dict get $rule magic] $unit [dict get $rule kit] $unit [dict get $rule reference] $unit [dict get $rule source] \
            [expr {100.0 * ([dict get $rule magic] - [dict get $rule reference]) / [dict get $rule reference]}] \
            [expr {100.0 * ([dict get $rule kit] - [dict get $rule reference]) / [dict get $rule reference]}]]
    }
    lappend lines ""
    return $lines
}

# Show the grid proofs
proc ::broscil::closed_form_grid {proofs} {
    set lines [section "Grid of the 2-D solution" "One section of each kind was solved again on a grid with every interval halved; a move of 1 % or more stops the run. The figures above are the first grid's: with a second-order method its own error is about 4/3 of the move." "Section | C per length (fF/um) | halved | move"]
    foreach proof $proofs {
        lappend lines [format "| %s | %.5f | %.5f | %+.3f %% |" [closed::describe [dict get $proof key]] [dict get $proof coarse] [dict get $proof fine] [dict get $proof move]]
    }
    lappend lines ""
    return $lines
}

# List the misses
proc ::broscil::closed_form_misses {rows misses rules} {
    set lines {}
    lappend lines "## Misses" ""
    if {![llength $misses]} {
        lappend lines "No structure misses its limit."
    } else {
        lappend lines "Each miss stands on signoff/pending as closed_form:NAME:FIGURE. These are checks of the extraction, not accuracy gates of the models." ""
        lappend lines "| Structure | Figure | Error | Suspected |"
        lappend lines "|---|---|---|---|"
        foreach row $rows {
            foreach figure {resistance capacitance} {
                if {[dict get $row $figure status] ne "miss"} {
                    continue
                }
                set suspected [expr {$figure eq "capacitance" ? [closed::suspect $row $rules] : "KLayout pex against the squares"}]
                lappend lines [format "| %s | %s | %+.1f %% against the %s | %s |" [dict get $row name] $figure \
                    [expr {100.0 * [dict get $row $figure error]}] \
                    [expr {[dict get $row $figure reference] eq "closed" ? "closed form" : "2-D solution"}] $suspected]
            }
        }
    }
    return $lines
}

# namespace ::broscil::closed
