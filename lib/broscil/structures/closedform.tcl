# Closed-form check of extracted resistance and capacitance

namespace eval ::broscil {
    namespace export check_closed_form
}

namespace eval ::broscil::closed {
    # Limits of the specification
    variable resistance_limit 0.02
    variable capacitance_limit 0.10

    # A square corner of a line counts 0.56 squares; the centre line counts it as 1
    variable corner_squares 0.56

    # Lines of a same-net array solved for its outer line
    variable array_lines 3

    # Open side of a 2-D section, in heights of the conductor's top
    variable margin_heights 8.0

    # Solved sections of this run
    variable solved
    array set solved {}
}

# Return the equivalent height of the dielectric under a conductor
# The stack from the ground below up to the conductor's bottom becomes one dielectric of the
# permittivity the conductor is embedded in, with the same parallel-plate capacitance.
proc ::broscil::closed::height {stack layer under} {
    set conductor [::broscil::itf::conductor $stack $layer]
    set low [expr {$under eq "substrate" ? 0.0 : [dict get [::broscil::itf::conductor $stack $under] top]}]
    set plate [::broscil::itf::plate $stack $low [dict get $conductor bottom]]
    set permittivity [embedding $stack $layer]
    return [list [expr {$::broscil::laplace::epsilon0 * $permittivity / $plate}] [expr {$::broscil::laplace::epsilon0 * $permittivity}] $plate]
}

# Return the permittivity a conductor is embedded in
proc ::broscil::closed::embedding {stack layer} {
    set conductor [::broscil::itf::conductor $stack $layer]
    set middle [expr {([dict get $conductor bottom] + [dict get $conductor top]) / 2.0}]
    foreach layer [dict get $stack dielectrics] {
        if {$middle >= [dict get $layer bottom] && $middle <= [dict get $layer top]} {
            return [dict get $layer permittivity]
        }
    }
    ::broscil::fail "the ITF [dict get $stack path] has no dielectric around $layer" ITF
}

# Check ratios against a formula's range
# Each bound is {name value low high}; the range is closed.
proc ::broscil::closed::in_range {bounds} {
    foreach bound $bounds {
        lassign $bound name value low high
        if {$value < $low || $value > $high} {
            return 0
        }
    }
    return 1
}

# Capacitance of a line over a plane, Sakurai and Tamaru
# Per length, in the units of the permittivity. The range is 0.3 <= W/H <= 30 and
# 0.3 <= T/H <= 30 as the formula is usually quoted; the paper was not read here.
proc ::broscil::closed::sakurai_line {width thickness height permittivity} {
    set w [expr {double($width) / $height}]
    set t [expr {double($thickness) / $height}]
    set value [expr {$permittivity * (1.15 * $w + 2.80 * pow($t, 0.222))}]
    set inside [in_range [list [list W/H $w 0.3 30] [list T/H $t 0.3 30]]]
    return [dict create value $value inside $inside formula "Sakurai and Tamaru, line over a plane" \
        range "0.3 <= W/H <= 30, 0.3 <= T/H <= 30" ratios [format "W/H %.3g, T/H %.3g" $w $t]]
}

# Coupling of a line to one neighbour, Sakurai and Tamaru
# Per length, for the middle of three lines. The range is 0.3 <= W/H <= 10,
# 0.3 <= T/H <= 10 and 0.5 <= S/H <= 10 as usually quoted; the paper was not read here.
proc ::broscil::closed::sakurai_coupling {width thickness height space permittivity} {
    set w [expr {double($width) / $height}]
    set t [expr {double($thickness) / $height}]
    set s [expr {double($space) / $height}]
    set value [expr {$permittivity * (0.03 * $w + 0.83 * $t - 0.07 * pow($t, 0.222)) * pow($s, -1.34)}]
    set inside [in_range [list [list W/H $w 0.3 10] [list T/H $t 0.3 10] [list S/H $s 0.5 10]]]
    return [dict create value $value inside $inside formula "Sakurai and Tamaru, three lines over a plane" \
        range "0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10" ratios [format "W/H %.3g, T/H %.3g, S/H %.3g" $w $t $s]]
}

# Capacitance of a line over a plane, Yuan and Trick
# Per length. The paper gives one form for W >= T/2 and another for W < T/2; its range of
# validity was not read here, so the value is always out of range and shown beside the
# reference. Its fringe comes from a cylinder of diameter T, which vanishes as T falls.
proc ::broscil::closed::yuan_trick {width thickness height permittivity} {
    set pi [expr {acos(-1)}]
    if {$width >= $thickness / 2.0} {
        set a [expr {2.0 * $height / $thickness}]
        set value [expr {$permittivity * ($width / $height - $thickness / (2.0 * $height) + 2.0 * $pi / log(1.0 + $a + sqrt($a * ($a + 2.0))))}]
        set range "W >= T/2"
    } else {
        set a [expr {2.0 * $height / $width}]
        set value [expr {$permittivity * ($pi * (1.0 - 0.0543 * $thickness / (2.0 * $height)) / log(1.0 + $a + sqrt($a * ($a + 2.0))) + 1.47)}]
        set range "W < T/2"
    }
    return [dict create value $value inside 0 formula "Yuan and Trick, line over a plane" \
        range "no range read here; its two forms meet at W = T/2, this is $range" \
        ratios [format "W/H %.3g, T/H %.3g" [expr {double($width) / $height}] [expr {double($thickness) / $height}]]]
}

# Fringe of one edge of a wide conductor, after Yuan and Trick
# Half of the formula's terms beyond the parallel plate, for W >= T/2; no paper states this
# split, so it is out of range wherever it is used.
proc ::broscil::closed::yuan_trick_edge {thickness height permittivity} {
    set pi [expr {acos(-1)}]
    set a [expr {2.0 * $height / $thickness}]
    return [expr {$permittivity * (-$thickness / (2.0 * $height) + 2.0 * $pi / log(1.0 + $a + sqrt($a * ($a + 2.0)))) / 2.0}]
}

# Return the closed form of a cross-section per length
# Kinds: isolated, interior and edge lines of a same-net array, and coupled lines. An
# isolated line takes Sakurai and Tamaru inside their range, else Yuan and Trick, out of
# range. No formula has neighbours of the line's own net, which shield its fringe, so a
# same-net array is given the isolated line and marked out of range.
proc ::broscil::closed::per_length {stack key} {
    lassign $key kind layer width under space
    set conductor [::broscil::itf::conductor $stack $layer]
    set thickness [dict get $conductor thickness]
    lassign [height $stack $layer $under] h permittivity
    set sakurai [sakurai_line $width $thickness $h $permittivity]
    switch -- $kind {
        isolated {
            if {[dict get $sakurai inside]} {
                return $sakurai
            }
            return [yuan_trick $width $thickness $h $permittivity]
        }
        interior - edge {
            set isolated [per_length $stack [list isolated $layer $width $under]]
            return [dict replace $isolated inside 0 range "no formula's geometry: neighbours of one net" \
                ratios "[dict get $isolated ratios], S/H [format %.3g [expr {($space - $width) / $h}]]"]
        }
        coupled {
            set coupling [sakurai_coupling $width $thickness $h $space $permittivity]
            set value [expr {[dict get $sakurai value] + 2.0 * [dict get $coupling value]}]
            set inside [expr {[dict get $sakurai inside] && [dict get $coupling inside]}]
            return [dict replace $coupling value $value inside $inside]
        }
    }
    ::broscil::fail "closed form: unknown cross-section kind '$kind'"
}

# Return a 2-D solution of a cross-section per length
# Solved once per run and key.
proc ::broscil::closed::solve {stack key {halve 0}} {
    variable solved
    variable array_lines
    variable margin_heights
    set index [list $key $halve]
    if {[info exists solved($index)]} {
        return $solved($index)
    }
    lassign $key kind layer width under space
    set top [dict get [::broscil::itf::conductor $stack $layer] top]
    set margin [expr {$margin_heights * $top}]
    set below [expr {$under eq "substrate" ? "" : $under}]
    set half [expr {$width / 2.0}]
    # Place half a line at the left wall unless the kind draws its own lines
    # Isolated and interior lines are doubled; a tile's or gap's half is one edge.
    set lines [list [list line 1.0 0.0 $half]]
    set part line
    set factor [expr {$kind in {isolated interior} ? 2.0 : 1.0}]
    switch -- $kind {
        isolated - tile {
            set extent [expr {$half + $margin}]
        }
        interior {
            set extent [expr {$space / 2.0}]
        }
        gap {
            set extent [expr {$half + $space / 2.0}]
        }
        edge {
            set lines {}
            for {set line 0} {$line < $array_lines} {incr line} {
                set middle [expr {$margin + $half + $line * $space}]
                lappend lines [list line$line 1.0 [expr {$middle - $half}] [expr {$middle + $half}]]
            }
            set extent [expr {$margin + $half + ($array_lines - 0.5) * $space}]
            set part line0
            set factor 1.0
        }
        pair {
            set quiet [expr {$margin + $width + $space}]
            set lines [list [list line 1.0 $margin [expr {$margin + $width}]] \
                [list quiet 0.0 $quiet [expr {$quiet + $width}]]]
            set extent [expr {$quiet + $width + $margin}]
        }
        coupled {
            set lines [list [list left 0.0 0.0 $half] \
                [list line 1.0 [expr {$half + $space}] [expr {$half + $space + $width}]] \
                [list right 0.0 [expr {$half + 2 * $space + $width}] [expr {2 * ($width + $space)}]]]
            set extent [expr {2 * ($width + $space)}]
        }
        default {
            ::broscil::fail "2-D section: unknown kind '$kind'"
        }
    }
    set section [::broscil::laplace::wire_section $stack -layer $layer -width $extent -lines $lines -below $below]
    if {$halve} {
        dict set section x [::broscil::laplace::halve [dict get $section x]]
        dict set section z [::broscil::laplace::halve [dict get $section z]]
    }
    set started [clock milliseconds]
    set result [::broscil::laplace::solve $section]
    set value [expr {$factor * [dict get [dict get $result charges] $part]}]

    # Take an edge's fringe: the half conductor less the parallel plate
    if {$kind in {tile gap}} {
        lassign [height $stack $layer $under] - - plate
        set value [expr {$value - $plate * $half}]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    ::broscil::say [format "check_closed_form: 2-D %s%s: %.5g fF/um, %d nodes, %d iterations, %.1f s" \
        [describe $key] [expr {$halve ? ", halved" : ""}] $value [dict get $result nodes] [dict get $result iterations] $seconds]
    # Take the coupling as the charge on the grounded neighbour
    set coupling [expr {$kind eq "coupled" ? -[dict get $result charges left] : 0.0}]
    if {$kind eq "pair"} {
        set coupling [expr {-[dict get $result charges quiet]}]
    }
    set solved($index) [dict create value $value coupling $coupling charges [dict get $result charges] \
        nodes [dict get $result nodes] iterations [dict get $result iterations] seconds $seconds]
    return $solved($index)
}

# Solve the squares a finger's root takes off a line
# A sheet of one line's width, one comb pitch long between ports across its ends, with a
# finger of the same width six widths long at its middle, less the same sheet without the
# finger; the finger carries no current, so its far end does not matter. Solved once per
# run and width.
proc ::broscil::closed::junction {width pitch} {
    variable solved
    set index [list junction $width $pitch]
    if {[info exists solved($index)]} {
        return $solved($index)
    }
    set started [clock milliseconds]
    set squares {}
    foreach finger [list 0.0 [expr {6.0 * $width}]] {
        lappend squares [sheet_squares $width $pitch $finger]
    }
    set value [expr {[lindex $squares 1] - [lindex $squares 0]}]
    ::broscil::say [format "check_closed_form: 2-D junction of a %g um finger on a %g um line: %.4f squares, %.1f s" \
        $width $width $value [expr {([clock milliseconds] - $started) / 1000.0}]]
    set solved($index) $value
    return $value
}

# Solve the squares of a line with an optional finger
proc ::broscil::closed::sheet_squares {width pitch finger} {
    set epsilon0 $::broscil::laplace::epsilon0
    set port [expr {$width / 8.0}]
    set left [expr {$pitch / 2.0 - $width / 2.0}]
    set right [expr {$pitch / 2.0 + $width / 2.0}]
    set fine [expr {$width / 40.0}]
    set xs [::broscil::laplace::mesh [list -$port 0.0 $left $right $pitch [expr {$pitch + $port}]] [list $left $right] $fine [expr {$width / 2.0}] 1.2]
    set media [list [list -$port 0.0 [expr {$pitch + $port}] $width]]
    set keys [list 0.0 $width]
    if {$finger > 0} {
        lappend media [list $left 0.0 $right [expr {$width + $finger}]]
        lappend keys [expr {$width + $finger}]
    }
    set zs [::broscil::laplace::mesh $keys [list 0.0 $width] $fine [expr {$width / 2.0}] 1.2]

    # Give the sheet a conductance of one per square
    set section [dict create x $xs z $zs layers [list [list -1.0 [expr {$width + $finger + 1.0}] [expr {1.0 / $epsilon0}]]] \
        media $media conductors [list [list in 1.0 [list box -$port 0.0 0.0 $width]] \
        [list out 0.0 [list box $pitch 0.0 [expr {$pitch + $port}] $width]]]]
    return [expr {1.0 / [dict get [::broscil::laplace::solve $section] energy_capacitance]}]
}

# Forget the solved sections
proc ::broscil::closed::forget {} {
    variable solved
    array unset solved
    array set solved {}
}

# Split a structure into parts
# A part is {label key length} for a line, its drawn length times a cross-section's C per
# length, or {label {area LAYER UNDER} area edges} for a tile, strap or via stack: the
# parallel plate times the area, and each edge key's fringe per length times its length.
proc ::broscil::closed::parts {entry} {
    set family [dict get $entry family]
    set layer [dict get $entry layer]
    set geometry [dict get $entry geometry]
    set width [dict get $geometry width]
    set signal [dict get $geometry signal]
    set plane [dict get $geometry plane]
    set parts {}
    switch -- $family {
        serpentine - coupled {
            set runs [dict get $entry runs]
            set length [dict get $entry run_length]
            set half [expr {$width / 2.0}]
            # Key a serpentine's runs by their pitch, coupled lines by their spacing
            set apart [expr {$family eq "serpentine" ? $width + [dict get $geometry space] : [dict get $geometry space]}]
            set index 0
            foreach rectangle $signal {
                lassign $rectangle x1 y1 x2 y2
                if {$index % 2 == 0} {
                    # Split a run from its leads
                    set run [expr {$index / 2}]
                    set lead [expr {max(0.0, -$half - $x1) + max(0.0, $x2 - $length - $half)}]
                    set core [expr {$x2 - $x1 - $lead}]
                    if {$family eq "coupled"} {
                        set key [list coupled $layer $width substrate $apart]
                    } elseif {$runs == 1} {
                        set key [list isolated $layer $width substrate]
                    } elseif {$run == 0 || $run == $runs - 1} {
                        set key [list edge $layer $width substrate $apart]
                    } else {
                        set key [list interior $layer $width substrate $apart]
                    }
                    lappend parts [list run $key $core]
                    if {$lead > 0} {
                        lappend parts [list lead [list isolated $layer $width substrate] $lead]
                    }
                } else {
                    set key [expr {$family eq "coupled" ? [list coupled $layer $width substrate $apart] : [list isolated $layer $width substrate]}]
                    lappend parts [list turn $key [expr {$y2 - $y1}]]
                }
                incr index
            }
        }
        comb {
            set pitch [expr {$width + [dict get $geometry space]}]
            set fingers [dict get $entry fingers]
            set index 0
            foreach rectangle $signal {
                if {$index == 0} {
                    foreach piece [split_under $rectangle $plane] {
                        lassign $piece under length
                        lappend parts [list "spine over [over $under]" [list isolated $layer $width $under] $length]
                    }
                } else {
                    lassign $rectangle x1 y1 x2 y2
                    set under [expr {$plane eq "" ? "substrate" : [dict get $plane layer]}]
                    set kind [expr {$fingers == 1 ? "isolated" : ($index == 1 || $index == $fingers ? "edge" : "interior")}]
                    set key [expr {$kind eq "isolated" ? [list isolated $layer $width $under] : [list $kind $layer $width $under $pitch]}]
                    lappend parts [list finger $key [expr {$y2 - $y1}]]
                }
                incr index
            }
        }
        plate {
            set tile [dict get $entry tile]
            set tiles [dict get $entry tiles]
            set gap $::broscil::structure::strap
            set pitch [expr {$tile + $gap}]
            set end [expr {$tiles * $pitch - $gap}]
            set under [expr {$plane eq "" ? "substrate" : [dict get $plane layer]}]
            foreach rectangle $signal {
                lassign $rectangle x1 y1 x2 y2
                if {abs(($x2 - $x1) - $tile) < 1e-6 && abs(($y2 - $y1) - $tile) < 1e-6} {
                    # Split a tile's edges into open ones and ones facing the next tile
                    set index [expr {int(round($x1 / $pitch))}]
                    set facing [expr {(($index > 0) + ($index < $tiles - 1)) * $tile}]
                    set edges [list [list tile $layer $tile $under] [expr {4.0 * $tile - $facing}]]
                    if {$facing > 0} {
                        lappend edges [list gap $layer $tile $under $gap] $facing
                    }
                    lappend parts [list tile [list area $layer $under] [expr {$tile * $tile}] $edges]
                } elseif {$x1 >= -1e-9 && $x2 <= $end + 1e-9} {
                    # Count a strap by its area: the tiles' facing edges shield it
                    lappend parts [list "strap between tiles" [list area $layer $under] [expr {($x2 - $x1) * ($y2 - $y1)}] {}]
                } else {
                    foreach piece [split_under $rectangle $plane] {
                        lassign $piece lead_under length
                        lappend parts [list "lead over [over $lead_under]" [list isolated $layer $width $lead_under] $length]
                    }
                }
            }
        }
        default {
            ::broscil::fail "closed form: structure [dict get $entry name] has family $family"
        }
    }

    # Add the via stacks
    # A stack above Metal1 counts as one pad: the Metal1 pad's area to the substrate and the
    # top pad's open edges, since the pads between them face their own net. The lead's
    # length inside the pad is taken off.
    if {$layer ne "Metal1"} {
        set pad $::broscil::structure::pad
        foreach pin {drive load} {
            lappend parts [list "via stack" [list area Metal1 substrate] [expr {$pad * $pad}] \
                [list [list tile $layer $pad substrate] [expr {4.0 * $pad}]]]
            lappend parts [list "lead inside the via stack" [list isolated $layer $width substrate] [expr {-$pad}]]
        }
    }
    return $parts
}

# Name what lies under a part
proc ::broscil::closed::over {under} {
    return [expr {$under eq "substrate" ? "the substrate" : "the $under plane"}]
}

# Describe a cross-section key
proc ::broscil::closed::describe {key} {
    lassign $key kind layer width under space
    set text "$kind [format %g $width] um $layer over [over $under]"
    switch -- $kind {
        interior - edge {
            append text ", one net at a [format %.4g $space] um pitch"
        }
        coupled {
            append text ", ground lines [format %.4g $space] um away"
        }
        pair {
            append text ", a grounded twin [format %.4g $space] um away, nothing else near"
        }
        tile {
            append text ", open edge"
        }
        gap {
            append text ", edge facing its own net [format %.4g $space] um away"
        }
    }
    return $text
}

# Split a horizontal line into its lengths over a plane and over the substrate
proc ::broscil::closed::split_under {rectangle plane} {
    lassign $rectangle x1 y1 x2 y2
    set length [expr {$x2 - $x1}]
    if {$plane eq ""} {
        return [list [list substrate $length]]
    }
    lassign [dict get $plane rectangle] px1 py1 px2 py2
    set covered [expr {max(0.0, min($x2, $px2) - max($x1, $px1))}]
    if {$y1 < $py1 || $y2 > $py2} {
        set covered 0.0
    }
    set pieces {}
    if {$covered > 0} {
        lappend pieces [list [dict get $plane layer] $covered]
    }
    if {$length - $covered > 1e-9} {
        lappend pieces [list substrate [expr {$length - $covered}]]
    }
    return $pieces
}

# Sum a structure's capacitance from its parts
# Method closed takes each part's closed form, method solved its 2-D solution; an area part
# takes the parallel plate and the fringe of its edges. Returns the total in fF, whether
# every part's formula is inside its range, and the formulas used with their ranges.
proc ::broscil::closed::capacitance {stack parts method} {
    set total 0.0
    set inside 1
    set formulas {}
    foreach part $parts {
        lassign $part label key
        if {[lindex $key 0] eq "area"} {
            lassign $part - - area edges
            lassign $key - layer under
            lassign [height $stack $layer $under] - - plate
            set total [expr {$total + $area * $plate}]
            set pieces {}
            foreach {edge length} $edges {
                lappend pieces "$label, [lindex $edge 0] edges" $edge $length
            }
        } else {
            set pieces [list $label $key [lindex $part 2]]
        }

        # Add each line or edge at its value per length
        foreach {name piece length} $pieces {
            set form [value $stack $piece $method]
            set total [expr {$total + $length * [dict get $form value]}]
            if {$method ne "solved"} {
                set inside [expr {$inside && [dict get $form inside]}]
                dict set formulas "$name: [dict get $form formula]" [dict get $form range]
            }
        }
    }
    return [list $total $inside $formulas]
}

# Return a line's or an edge's C per length by one method
# Closed forms come with their formula and range, the structure's ratios included.
proc ::broscil::closed::value {stack key method} {
    if {$method eq "solved"} {
        return [solve $stack $key]
    }
    if {[lindex $key 0] in {tile gap}} {
        return [edge_form $stack $key]
    }
    set form [per_length $stack $key]
    return [dict replace $form range "[dict get $form range], here [dict get $form ratios]"]
}

# Return the closed form of an edge's fringe per length
# An open edge takes half of Yuan and Trick's terms beyond the plate; an edge facing its
# own net has no formula and counts no fringe. Neither is inside a range.
proc ::broscil::closed::edge_form {stack key} {
    lassign $key kind layer width under
    set thickness [dict get [::broscil::itf::conductor $stack $layer] thickness]
    lassign [height $stack $layer $under] h permittivity
    switch -- $kind {
        tile {
            return [dict create value [yuan_trick_edge $thickness $h $permittivity] inside 0 \
                formula "half of Yuan and Trick's terms beyond the plate" \
                range [format "no paper states this split; W/H %.3g" [expr {$width / $h}]]]
        }
        gap {
            return [dict create value 0.0 inside 0 formula "no formula for an edge facing its own net; no fringe counted" \
                range "none"]
        }
    }
    ::broscil::fail "closed form: unknown edge kind '$kind'"
}

# Count a structure's closed-form resistance
# Sheet resistance times the centre line's squares, a square corner at 0.56 squares, a
# comb finger's root at its solved junction squares, plus the via arrays of the pin stacks;
# in a pad the line ends at the via array, half a pad's square from its inner edge.
proc ::broscil::closed::resistance {stack entry} {
    set layer [dict get $entry layer]
    set geometry [dict get $entry geometry]
    set width [dict get $geometry width]
    set sheet [dict get [::broscil::itf::conductor $stack $layer] sheet]
    set squares [::broscil::structure::squares $geometry]
    if {[dict get $entry family] in {serpentine coupled}} {
        set corners [expr {2 * ([dict get $entry runs] - 1)}]
        set squares [expr {$squares - $corners * (1.0 - $::broscil::closed::corner_squares)}]
    }

    # Take off the current that spreads into each comb finger's root
    if {[dict get $entry family] eq "comb"} {
        set pitch [expr {$width + [dict get $geometry space]}]
        set squares [expr {$squares + [dict get $entry fingers] * [junction $width $pitch]}]
    }
    set vias 0.0
    if {$layer ne "Metal1"} {
        set pad $::broscil::structure::pad
        set squares [expr {$squares - 2.0 * $pad / $width + 2.0 * 0.5}]

        # Add each via level: its vias split evenly over the two pins, in parallel at each
        set counts [dict create]
        foreach shape [dict get $geometry stacks] {
            if {[string match Via* [lindex $shape 0]]} {
                dict incr counts [lindex $shape 0]
            }
        }
        dict for {name count} $counts {
            if {![dict exists $stack vias $name]} {
                ::broscil::fail "the ITF [dict get $stack path] has no via $name" ITF
            }
            set vias [expr {$vias + 2.0 * [dict get $stack vias $name resistance] / ($count / 2.0)}]
        }
    }
    return [list [expr {$sheet * $squares + $vias}] $squares $vias]
}

# Check every structure against closed forms and the 2-D solution
# Resistance is compared on lines (serpentines, coupled lines, comb spines) within 2 %;
# plates are not compared (design review DR-9). Capacitance is compared within 10 % with
# the closed form where every part's formula is inside its range, and with the
# 2-D solution for coupled lines and for lines outside every range (DR-6). -halve proves
# one section of each kind by halving its grid; a move of 1 % or more fails.
proc ::broscil::check_closed_form {args} {
    lassign [parse_args check_closed_form $args {-results -sidewall -rules -halve} {}] options positional
    if {![dict exists $options -results]} {
        fail "check_closed_form: needs -results from extract_structures"
    }
    if {![dict exists $options -sidewall] || ![dict exists $options -rules]} {
        fail "check_closed_form: needs -sidewall from fit_sidewall_rules and -rules, the extraction rules that write_magic_tech wrote"
    }
    set results [dict get $options -results]
    closed::same_rules [dict get $options -sidewall] [dict get $options -rules]
    set halve [expr {[dict exists $options -halve] ? [dict get $options -halve] : {}}]
    set stack [kit_stack]
    set rows {}
    foreach entry [structure::all] {
        set name [dict get $entry name]
        if {![dict exists $results $name]} {
            fail "check_closed_form: the extraction has no result for $name"
        }
        set figures [dict get $results $name]
        foreach key {resistance capacitance kit_capacitance} {
            if {![dict exists $figures $key] || ![is_number [dict get $figures $key]]} {
                fail "check_closed_form: $name has no $key figure"
            }
        }
        set row [dict create name $name number [dict get $entry number] family [dict get $entry family]]
        if {[dict get $entry family] eq "none"} {
            dict set row layer -
            dict set row resistance [dict create status "not compared" reason "no wire"]
            dict set row capacitance [dict create status "not compared" reason "no wire"]
            lappend rows $row
            continue
        }
        dict set row layer [dict get $entry layer]
        dict set row space [dict get $entry geometry space]
        set plane [dict get $entry geometry plane]
        dict set row under [expr {$plane eq "" ? "substrate" : [dict get $plane layer]}]
        dict set row resistance [closed::compare_resistance $stack $entry [dict get $figures resistance]]
        dict set row capacitance [closed::compare_capacitance $stack $entry [dict get $figures capacitance]]

        # Set the kit's rules beside it, against the same reference
        set kit [dict get $figures kit_capacitance]
        set reference [dict get $row capacitance [dict get $row capacitance reference]]
        dict set row capacitance kit_extracted $kit
        dict set row capacitance kit_error [expr {($kit - $reference) / $reference}]
        lappend rows $row
    }

    # Prove one section of each kind by halving its grid
    set proofs {}
    foreach kind $halve {
        set key [closed::first_key $kind]
        if {$key eq ""} {
            fail "check_closed_form: no structure uses a section of kind $kind to halve"
        }
        set coarse [dict get [closed::solve $stack $key] value]
        set fine [dict get [closed::solve $stack $key 1] value]
        lappend proofs [closed::prove $key $coarse $fine]
    }

    # List the misses
    set misses {}
    foreach row $rows {
        foreach figure {resistance capacitance} {
            if {[dict get $row $figure status] eq "miss"} {
                lappend misses [list [dict get $row name] $figure [dict get $row $figure error]]
            }
        }
    }
    say "check_closed_form: [llength $rows] structures, [llength $misses] misses"
    return [dict create rows $rows proofs $proofs misses $misses sidewall [dict get $options -sidewall]]
}

# Check that the written rules hold the fit
# The extraction of record used the written file; the report's record column is the fit's.
proc ::broscil::closed::same_rules {sidewall path} {
    if {![file readable $path]} {
        ::broscil::fail "check_closed_form: cannot read the written rules $path"
    }
    dict for {layer fit} $sidewall {
        lassign [magic_sidewall $layer $path] value offset
        set applied [::broscil::sidewall::magic_offset $offset]
        if {abs($value / [dict get $fit value] - 1.0) > 1e-4 || abs($applied - [dict get $fit offset]) > 1e-9} {
            ::broscil::fail "check_closed_form: $path gives $layer $value / (s + $applied) as Magic reads it, not the fit's [dict get $fit value] / (s + [dict get $fit offset])"
        }
    }
}

# Judge a grid halving
# A move of 1 % or more of the halved value fails.
proc ::broscil::closed::prove {key coarse fine} {
    if {![::broscil::is_number $coarse] || ![::broscil::is_number $fine] || $fine <= 0} {
        ::broscil::fail "check_closed_form: the halving of [describe $key] gave '$coarse' and '$fine'"
    }
    set move [expr {100.0 * ($fine - $coarse) / $fine}]
    ::broscil::say [format "check_closed_form: %s, halved, moves %.3f %%" [describe $key] $move]
    if {abs($move) >= 1.0} {
        ::broscil::fail [format "check_closed_form: halving the grid of %s moves it %.2f %%, 1 %% or more" [describe $key] $move]
    }
    return [dict create key $key coarse $coarse fine $fine move $move]
}

# Find the first key of a kind among the structures' parts
proc ::broscil::closed::first_key {kind} {
    foreach key [section_keys] {
        if {[lindex $key 0] eq $kind} {
            return $key
        }
    }
    return ""
}

# List the cross-section keys of every structure's parts, edges included, in order
proc ::broscil::closed::section_keys {} {
    set keys {}
    foreach entry [::broscil::structure::all] {
        if {[dict get $entry family] eq "none"} {
            continue
        }
        foreach part [parts $entry] {
            set key [lindex $part 1]
            if {[lindex $key 0] ne "area" && $key ni $keys} {
                lappend keys $key
            }
            if {[lindex $key 0] eq "area"} {
                foreach {edge length} [lindex $part 3] {
                    if {$edge ni $keys} {
                        lappend keys $edge
                    }
                }
            }
        }
    }
    return $keys
}

# Compare one structure's resistance
proc ::broscil::closed::compare_resistance {stack entry extracted} {
    variable resistance_limit
    if {[dict get $entry family] eq "plate"} {
        return [dict create status "not compared" extracted $extracted \
            reason "spreading resistance of the tiles; the net is a lumped C (DR-9)"]
    }
    lassign [resistance $stack $entry] closed squares vias
    set error [expr {($extracted - $closed) / $closed}]
    return [dict create status [verdict $error $resistance_limit] extracted $extracted closed $closed \
        squares $squares vias $vias error $error limit $resistance_limit reference closed]
}

# Compare one structure's capacitance
proc ::broscil::closed::compare_capacitance {stack entry extracted} {
    return [compare_parts $stack [dict get $entry family] [parts $entry] $extracted]
}

# Compare a capacitance with the sum of its parts
# The closed form is the reference where every part's formula is inside its range, but
# never for coupled lines; otherwise the 2-D solution is.
proc ::broscil::closed::compare_parts {stack family parts extracted} {
    variable capacitance_limit
    lassign [capacitance $stack $parts closed] closed inside formulas
    lassign [capacitance $stack $parts solved] solved
    set reference [expr {$family ne "coupled" && $inside ? "closed" : "solved"}]
    set value [expr {$reference eq "closed" ? $closed : $solved}]
    set error [expr {($extracted - $value) / $value}]
    return [dict create status [verdict $error $capacitance_limit] extracted $extracted \
        closed $closed inside $inside formulas $formulas solved $solved reference $reference \
        closed_error [expr {($extracted - $closed) / $closed}] solved_error [expr {($extracted - $solved) / $solved}] \
        error $error limit $capacitance_limit]
}

# Judge an error against a limit
# An error exactly at the limit passes.
proc ::broscil::closed::verdict {error limit} {
    if {![::broscil::is_number $error]} {
        ::broscil::fail "closed form: error '$error' is not a number"
    }
    return [expr {abs($error) <= $limit + 1e-12 ? "pass" : "miss"}]
}

# Summarise errors
# Pairs of name and signed error; returns the median of the absolute errors and the worst,
# the largest absolute error with its sign and name.
proc ::broscil::closed::summarise {pairs} {
    if {[llength $pairs] == 0} {
        ::broscil::fail "closed form: nothing to summarise"
    }
    set sizes {}
    set worst ""
    foreach pair $pairs {
        lassign $pair name error
        if {![::broscil::is_number $error]} {
            ::broscil::fail "closed form: $name has error '$error', not a number"
        }
        lappend sizes [expr {abs($error)}]
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst [list $name $error]
        }
    }
    return [dict create median [::broscil::median $sizes] worst [lindex $worst 1] worst_name [lindex $worst 0] count [llength $pairs]]
}

# Read Magic's sidewall rule of a layer
# Magic couples facing edges at value / (separation + offset) aF per um of length; the
# offset is returned as written (sidewall::magic_offset gives the one Magic applies).
proc ::broscil::closed::magic_sidewall {layer {path ""}} {
    return [::broscil::extract::magic_rule [concat defaultsidewall [::broscil::extract::magic_types $layer]] 2 $path]
}

# namespace ::broscil::closed
