# Sidewall rules fitted to the 2-D solution

namespace eval ::broscil {
    namespace export fit_sidewall_rules write_magic_tech check_magic_tech
}

namespace eval ::broscil::sidewall {
    # Fit spacings in minimum spacings; the shuttle draws 1, 2 and 4 (design review XR-2, SR-1)
    variable factors {1.25 1.5 3 5}
    variable layers {Metal1 Metal2 Metal3}

    # Magic truncates a sidewall offset toward zero to a hundredth of a um, and reads a
    # negative offset that lies on that grid one step nearer zero (-0.03 as -0.02; measured
    # with Magic 8.3.629 on Metal2 pairs). The fit takes its offset on the grid, and the
    # writer writes it half a step further from zero, which Magic reads back exactly.
    variable offset_step 0.01

    # Pairs that check the written technology: 100 um lines at the minimum spacing
    variable pair_length 100.0
    variable pair_limit 0.005

    # Pairs that show the rule's scope: isolated lines wider than the fit's, at two spacings
    variable scope_width 0.5
    variable scope_spacings {0.21 3.2}
}

# Fit Magic's sidewall rule to couplings per side
# Magic couples facing edges at value / (spacing + offset) aF per um. The fit minimises the
# sum of squared relative errors; for a given offset the best value is linear, so only the
# offset is searched, over every point of Magic's offset grid from -0.95 of the closest
# spacing to twice the farthest. Spacings are in um, couplings in aF/um.
proc ::broscil::sidewall::fit {spacings couplings minimum} {
    variable offset_step
    if {[llength $spacings] != [llength $couplings]} {
        ::broscil::fail "sidewall fit: [llength $spacings] spacings against [llength $couplings] couplings"
    }
    # Take three points at least, since two fit any value and offset exactly
    if {[llength $spacings] < 3} {
        ::broscil::fail "sidewall fit: needs at least three spacings, not [llength $spacings]"
    }
    if {![::broscil::is_number $minimum] || $minimum <= 0} {
        ::broscil::fail "sidewall fit: the minimum spacing '$minimum' is not a positive number"
    }
    foreach spacing $spacings coupling $couplings {
        if {![::broscil::is_number $spacing] || ![::broscil::is_number $coupling] || $coupling <= 0} {
            ::broscil::fail "sidewall fit: spacing '$spacing' with coupling '$coupling' is not a pair of positive numbers"
        }
        if {$spacing < $minimum - 1e-9} {
            ::broscil::fail "sidewall fit: spacing $spacing um lies below the minimum, $minimum um"
        }
    }
    if {[llength [lsort -real -unique $spacings]] != [llength $spacings]} {
        ::broscil::fail "sidewall fit: a spacing is given twice in $spacings"
    }

    # Score every offset of the grid
    set closest [tcl::mathfunc::min {*}$spacings]
    set first [expr {int(floor(-0.95 * $closest / $offset_step)) + 1}]
    set last [expr {int(ceil(2.0 * [tcl::mathfunc::max {*}$spacings] / $offset_step))}]
    set best ""
    for {set step $first} {$step <= $last} {incr step} {
        set score [score $spacings $couplings [expr {$step * $offset_step}]]
        if {$best eq "" || [lindex $score 1] < [lindex $best 2]} {
            set best [list $step {*}$score]
        }
    }
    if {[lindex $best 0] == $first || [lindex $best 0] == $last} {
        ::broscil::fail "sidewall fit: the best offset lies at the edge of its search, [format %.4g [expr {[lindex $best 0] * $offset_step}]] um"
    }
    lassign $best step value
    set offset [expr {$step * $offset_step}]
    return [dict create value $value offset $offset {*}[errors $spacings $couplings $value $offset]]
}

# Return the offset Magic applies for a written one
proc ::broscil::sidewall::magic_offset {offset} {
    variable offset_step
    if {![::broscil::is_number $offset]} {
        ::broscil::fail "sidewall rule: offset '$offset' is not a number"
    }
    set steps [expr {$offset / $offset_step + 1e-6}]
    return [expr {($steps < 0 ? ceil($steps) : floor($steps)) * $offset_step}]
}

# Return the offset to write for one on Magic's grid
proc ::broscil::sidewall::written_offset {offset} {
    variable offset_step
    set steps [expr {$offset / $offset_step}]
    if {abs($steps - round($steps)) > 1e-6} {
        ::broscil::fail "sidewall rule: offset $offset um is off Magic's $offset_step um grid"
    }
    return [expr {(round($steps) + ($steps < -0.5 ? -0.5 : 0.5)) * $offset_step}]
}

# Score one offset
# Returns the best value at that offset and the sum of squared relative errors.
proc ::broscil::sidewall::score {spacings couplings offset} {
    set sum 0.0
    set squares 0.0
    foreach spacing $spacings coupling $couplings {
        set a [expr {1.0 / (($spacing + $offset) * $coupling)}]
        set sum [expr {$sum + $a}]
        set squares [expr {$squares + $a * $a}]
    }
    return [list [expr {$sum / $squares}] [expr {[llength $spacings] - $sum * $sum / $squares}]]
}

# Compare a rule with couplings
# Returns the rule's values, its relative errors, and the worst error with its spacing.
proc ::broscil::sidewall::errors {spacings couplings value offset} {
    set values {}
    set errors {}
    foreach spacing $spacings coupling $couplings {
        if {$spacing + $offset <= 0} {
            ::broscil::fail "sidewall rule: spacing $spacing um plus offset $offset um is not positive"
        }
        set rule [expr {$value / ($spacing + $offset)}]
        lappend values $rule
        lappend errors [expr {($rule - $coupling) / $coupling}]
    }

    # Pick the worst by size, the first of equal sizes
    set summary [::broscil::closed::summarise [lmap spacing $spacings error $errors {list $spacing $error}]]
    return [dict create values $values errors $errors worst [dict get $summary worst] worst_spacing [dict get $summary worst_name]]
}

# Fit the sidewall rules of Metal1 to Metal3 (design review XR-1, XR-2)
# For each layer, 2-D solutions of the shuttle's alternating section (minimum-width signal
# and ground lines over the substrate) at spacings the shuttle does not draw, and Magic's
# rule fitted to the coupling per side. The kit's rule is set beside it at the same spacings.
proc ::broscil::fit_sidewall_rules {args} {
    lassign [parse_args fit_sidewall_rules $args {-layers -factors} {}] options positional
    if {[llength $positional]} {
        fail "fit_sidewall_rules: takes no positional argument"
    }
    set layers [expr {[dict exists $options -layers] ? [dict get $options -layers] : $sidewall::layers}]
    set factors [expr {[dict exists $options -factors] ? [dict get $options -factors] : $sidewall::factors}]
    sidewall::check_factors $factors
    set stack [kit_stack]
    set rules [dict create]
    foreach layer $layers {
        lassign [structure::rules $layer] width minimum
        set spacings [lmap factor $factors {expr {$factor * $minimum}}]

        # Solve the section at each spacing
        set couplings [lmap spacing $spacings {
            expr {1000.0 * [dict get [closed::solve $stack [list coupled $layer $width substrate $spacing]] coupling]}
        }]

        # Fit and compare with the kit's rule
        set fit [sidewall::fit $spacings $couplings $minimum]
        lassign [closed::magic_sidewall $layer] kit_value kit_offset
        set kit [sidewall::errors $spacings $couplings $kit_value [sidewall::magic_offset $kit_offset]]
        set scope [sidewall::scope $stack $layer [dict get $fit value] [dict get $fit offset]]
        dict set rules $layer [dict merge $fit [dict create layer $layer width $width minimum $minimum factors $factors \
            spacings $spacings couplings $couplings kit_value $kit_value kit_offset $kit_offset \
            kit_values [dict get $kit values] kit_errors [dict get $kit errors] \
            kit_worst [dict get $kit worst] kit_worst_spacing [dict get $kit worst_spacing] scope $scope]]
        say [format "fit_sidewall_rules: %s %.3f aF / (s %+.4f um), worst %+.2f %% at %g um; the kit's %.3f / (s %+.3f), worst %+.1f %%" \
            $layer [dict get $fit value] [dict get $fit offset] [expr {100.0 * [dict get $fit worst]}] [dict get $fit worst_spacing] \
            $kit_value $kit_offset [expr {100.0 * [dict get $kit worst]}]]
    }
    return $rules
}

# Compare a rule with isolated pairs wider than the fit's lines
# Magic applies a layer's sidewall rule whatever the width, while the fit sees minimum-width
# lines among grounded neighbours. Each pair is two lines of the scope width alone over the
# substrate, one at 1 V (the 2-D section ``pair``). Returns rows
# {width spacing coupling rule error}, couplings in aF/um.
proc ::broscil::sidewall::scope {stack layer value offset} {
    variable scope_width
    variable scope_spacings
    set rows {}
    foreach spacing $scope_spacings {
        set solved [::broscil::closed::solve $stack [list pair $layer $scope_width substrate $spacing]]
        set coupling [expr {1000.0 * [dict get $solved coupling]}]
        set rule [expr {$value / ($spacing + $offset)}]
        lappend rows [list $scope_width $spacing $coupling $rule [expr {($rule - $coupling) / $coupling}]]
    }
    return $rows
}

# Check the fit's spacing factors
# Three or more numbers of at least 1, none of them a factor the shuttle draws.
proc ::broscil::sidewall::check_factors {factors} {
    if {![string is list $factors] || [llength $factors] < 3} {
        ::broscil::fail "fit_sidewall_rules: the spacing factors '$factors' are not a list of three or more"
    }
    set drawn [drawn_factors]
    foreach factor $factors {
        if {![::broscil::is_number $factor] || $factor < 1.0} {
            ::broscil::fail "fit_sidewall_rules: spacing factor '$factor' is not a number of at least 1"
        }
        if {[lsearch -real $drawn $factor] >= 0} {
            ::broscil::fail "fit_sidewall_rules: the shuttle draws coupled lines at $factor times the minimum spacing, so the fit may not use it (XR-2)"
        }
    }
}

# List the spacing factors of the shuttle's coupled lines
proc ::broscil::sidewall::drawn_factors {} {
    set factors {1 2 4}
    foreach entry [::broscil::structure::all] {
        if {[dict get $entry family] eq "coupled" && [dict get $entry spacing_factor] ni $factors} {
            lappend factors [dict get $entry spacing_factor]
        }
    }
    return $factors
}

# Replace the nominal sidewall lines of some layers
# The kit's extraction rules hold one block a set of variants; only the nominal block,
# "variants ()", is read by a default extraction. Each layer must have exactly one
# defaultsidewall line there with two numbers. Returns the new text and the replaced lines.
proc ::broscil::sidewall::replace {text rules} {
    set lines [split $text \n]
    set nominal 0
    set shared 0
    set found [dict create]
    set replaced {}
    set index 0
    foreach line $lines {
        if {[regexp {^\s*variants\s+(.*)$} $line -> variants]} {
            set variants [string map {" " ""} $variants]
            set nominal [expr {$variants eq "()"}]
            set shared [expr {!$nominal && ($variants eq "*" || "()" in [split $variants ,])}]
        }
        if {$shared && [regexp {^\s*defaultsidewall\s+(\S+)\s+(\S+)} $line -> types plane] && [dict exists $rules [layer_of $types $plane]]} {
            ::broscil::fail "Magic rules line [expr {$index + 1}]: a [layer_of $types $plane] sidewall line in a block that the nominal style shares with others" TOOL
        }
        if {$nominal && [regexp {^(\s*)defaultsidewall\s+(\S+)\s+(\S+)(.*)$} $line -> indent types plane rest]} {
            set layer [layer_of $types $plane]
            if {$layer ne "" && [dict exists $rules $layer]} {
                set numbers [regexp -all -inline {\S+} $rest]
                if {[llength $numbers] != 2 || ![::broscil::is_number [lindex $numbers 0]] || ![::broscil::is_number [lindex $numbers 1]]} {
                    ::broscil::fail "Magic rules line [expr {$index + 1}]: the $layer sidewall line is garbled: [string trim $line]" TOOL
                }
                if {[dict exists $found $layer]} {
                    ::broscil::fail "Magic rules line [expr {$index + 1}]: a second nominal sidewall line for $layer" TOOL
                }
                set rule [dict get $rules $layer]
                foreach key {value offset} {
                    if {![dict exists $rule $key] || ![::broscil::is_number [dict get $rule $key]]} {
                        ::broscil::fail "write_magic_tech: the $layer rule has no numeric $key"
                    }
                }
                if {[dict get $rule value] <= 0} {
                    ::broscil::fail "write_magic_tech: the $layer rule's value [dict get $rule value] is not positive"
                }
                if {[catch {written_offset [dict get $rule offset]} written]} {
                    ::broscil::fail "write_magic_tech: the $layer rule's offset [dict get $rule offset] um is off Magic's $::broscil::sidewall::offset_step um grid"
                }
                set new [format "%sdefaultsidewall    %s %s %.4f %.3f" $indent $types $plane [dict get $rule value] $written]
                dict set found $layer [expr {$index + 1}]
                lappend replaced [list [expr {$index + 1}] $line $new]
                lset lines $index $new
            }
        }
        incr index
    }
    foreach layer [dict keys $rules] {
        if {![dict exists $found $layer]} {
            ::broscil::fail "Magic rules: no nominal defaultsidewall line for $layer" TOOL
        }
    }
    return [list [join $lines \n] $replaced]
}

# Name the layer of a rule's types and plane
proc ::broscil::sidewall::layer_of {types plane} {
    dict for {layer words} $::broscil::extract::magic_layers {
        if {[list $types $plane] eq $words} {
            return $layer
        }
    }
    return ""
}

# Write Magic's technology with the fitted sidewall rules
# Two files in the folder: the extraction rules with the nominal sidewall lines of the fitted
# layers replaced, and the main technology file, whose include lines name the kit's files
# by their full path and the written rules in place of the kit's. The kit is not edited.
# Returns the main file and the replaced lines.
proc ::broscil::write_magic_tech {args} {
    lassign [parse_args write_magic_tech $args {-rules -extract -tech} {}] options positional
    if {[llength $positional] != 1 || ![dict exists $options -rules]} {
        fail "write_magic_tech: give -rules FIT and one folder"
    }
    set folder [file normalize [lindex $positional 0]]
    set source_extract [expr {[dict exists $options -extract] ? [dict get $options -extract] : [kit_file magic_extract]}]
    set source_tech [expr {[dict exists $options -tech] ? [dict get $options -tech] : [kit_file magic_tech]}]
    foreach path [list $source_extract $source_tech] {
        if {![file readable $path]} {
            fail "write_magic_tech: cannot read $path" TOOL
        }
    }
    file mkdir $folder

    # Write the extraction rules
    lassign [sidewall::replace [read_text $source_extract] [dict get $options -rules]] text replaced
    set extract [file join $folder [file tail $source_extract]]
    set header [list "# Generated by Broscil's write_magic_tech from $source_extract." \
        "# Only the nominal defaultsidewall lines of [join [dict keys [dict get $options -rules]] {, }] differ, fitted to" \
        "# Broscil's 2-D solution of the ITF cross-section; each offset is written half a step" \
        "# beyond Magic's 0.01 um grid so that Magic reads the fitted one; do not edit."]
    foreach entry $replaced {
        lassign $entry number old new
        lappend header "# line $number was: [string trim $old]"
    }
    write_text $extract [join $header \n]\n$text

    # Write the main file
    # Name every included file by its full path, so that Magic finds the kit's files from here.
    set kit_folder [file dirname [file normalize $source_tech]]
    set extract_name [file rootname [file tail $source_extract]]
    set lines [list "# Generated by Broscil's write_magic_tech from $source_tech; its include lines name" \
        "# files by their full path, and $extract_name is the written [file tail $extract]; do not edit."]
    set included 0
    foreach line [split [read_text $source_tech] \n] {
        if {[regexp {^(\s*)include\s+(\S+)\s*$} $line -> indent name]} {
            if {$name eq $extract_name} {
                set line "${indent}include [file rootname $extract]"
                incr included
            } else {
                set line "${indent}include [file join $kit_folder $name]"
            }
        }
        lappend lines $line
    }
    if {$included != 1} {
        fail "write_magic_tech: $source_tech includes $extract_name $included times, not once" TOOL
    }
    set tech [file join $folder [file tail $source_tech]]
    write_text $tech [join $lines \n]
    say "write_magic_tech: $tech with [llength $replaced] sidewall lines replaced in $extract"
    return [dict create tech $tech extract $extract replaced $replaced]
}

# Check Magic's reading of the written and the kit's rules
# For each fitted layer, Magic extracts two minimum-width lines at the minimum spacing with
# the written technology and with the kit's; each coupling must lie within half a percent
# of its rule as Magic applies it. Returns the fit with each layer's pair figures added.
proc ::broscil::check_magic_tech {args} {
    lassign [parse_args check_magic_tech $args {-rules -tech} {}] options positional
    if {[llength $positional] != 1 || ![dict exists $options -rules] || ![dict exists $options -tech]} {
        fail "check_magic_tech: give -rules FIT -tech FILE and one folder"
    }
    set folder [file normalize [lindex $positional 0]]
    set rules [dict get $options -rules]
    set length $sidewall::pair_length
    dict for {layer fit} $rules {
        foreach key {value offset minimum width kit_value kit_offset} {
            if {![dict exists $fit $key] || ![is_number [dict get $fit $key]]} {
                fail "check_magic_tech: the $layer fit has no numeric $key"
            }
        }
        set spacing [dict get $fit minimum]
        set width [dict get $fit width]
        foreach side {record kit} tech [list [dict get $options -tech] ""] \
            value [list [dict get $fit value] [dict get $fit kit_value]] \
            offset [list [dict get $fit offset] [sidewall::magic_offset [dict get $fit kit_offset]]] {
            set coupling [sidewall::pair [file join $folder $layer-$side] $layer $width $spacing $length $tech]
            set rule [expr {$length * $value / ($spacing + $offset) / 1000.0}]
            set error [expr {$coupling / $rule - 1.0}]
            say [format "check_magic_tech: %s %s pair at %g um, Magic %.5g fF against the rule's %.5g fF, %+.3f %%" \
                $layer $side $spacing $coupling $rule [expr {100.0 * $error}]]
            if {abs($error) > $sidewall::pair_limit} {
                fail [format "check_magic_tech: Magic couples the %s %s pair at %g um with %.5g fF, %+.2f %% off the rule's %.5g fF; it does not read the rule as fitted" \
                    $layer $side $spacing $coupling [expr {100.0 * $error}] $rule]
            }
            dict set rules $layer pair_$side [dict create spacing $spacing length $length magic $coupling rule $rule error $error]
        }
    }
    return $rules
}

# Extract the coupling of two lines with Magic
# Two lines of a layer, labelled a and b; returns their coupling in fF. An empty
# technology keeps the kit's.
proc ::broscil::sidewall::pair {folder layer width spacing length tech} {
    set type [lindex [::broscil::extract::magic_types $layer] 1]
    file delete -force $folder
    file mkdir $folder
    set far [expr {2 * $width + $spacing}]
    set script [file join $folder pair.tcl]
    ::broscil::write_text $script [join [list \
        "# Magic pair extraction, written by check_magic_tech" \
        [expr {$tech eq "" ? "" : "tech load [list [file normalize $tech]]"}] \
        "load pair" \
        "box 0um 0um ${length}um ${width}um" "paint $type" "label a c $type" \
        "box 0um [expr {$width + $spacing}]um ${length}um ${far}um" "paint $type" "label b c $type" \
        "select top cell" "extract all" "ext2spice cthresh 0" "ext2spice -o pair.spice" "quit -noprompt" ""] \n]
    ::broscil::extract::run_tool $folder magic [list magic -dnull -noconsole -rcfile [::broscil::kit_file magicrc] $script]
    set path [file join $folder pair.spice]
    if {![file readable $path]} {
        ::broscil::fail "check_magic_tech: Magic wrote no netlist $path" TOOL
    }
    set text [::broscil::read_text $path]
    if {![regexp -line {^C\S+\s+(?:a\s+b|b\s+a)\s+([0-9.eE+-]+)([afp])?$} $text -> value unit]} {
        ::broscil::fail "check_magic_tech: $path holds no capacitor between a and b" TOOL
    }
    return [expr {$value * ($unit eq "p" ? 1000.0 : $unit eq "a" ? 0.001 : $unit eq "f" ? 1.0 : 1e15)}]
}

# namespace ::broscil::sidewall
