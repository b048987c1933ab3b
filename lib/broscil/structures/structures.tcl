# Wire structures of the shuttle

package require math::linearalgebra

namespace eval ::broscil {
    namespace export define_structure write_structures check_rank
    variable structures
    array set structures {}
}

namespace eval ::broscil::structure {
    # Drawing constants, in micrometres
    variable grid 0.005
    variable cut 0.001
    variable fold_space 2.0
    variable comb_factor 10
    variable strap 2.0
    variable margin 2.0
    variable widest 29.0
    variable clearance 3
    variable reach 5

    # Via stacks to the cells' Metal1 pins: a 2 by 2 array of 0.19 um vias 0.22 apart
    # in 0.7 um pads, which meet the kit's endcap enclosure of 0.05 um on every side
    variable pad 0.7
    variable via 0.19
    variable via_offset 0.205
    variable lead_clear 1.2

    # Layers and the metal under each
    variable below {Metal1 {} Metal2 Metal1 Metal3 Metal2}
    variable gds {Metal1 {8 0 8 2 8 25} Metal2 {10 0 10 2 10 25} Metal3 {30 0 30 2 30 25}}
    variable vias {Via1 {19 0 Metal1 Metal2} Via2 {29 0 Metal2 Metal3}}
    variable terms {squares_Metal1 squares_Metal2 squares_Metal3 same_layer layer_below substrate}
    variable resistance_terms {squares_Metal1 squares_Metal2 squares_Metal3}
    variable capacitance_terms {same_layer layer_below substrate}
    variable resistance_families {serpentine coupled}
}

# Define a structure
# Number 0 is the reference with no wire. Lengths are in micrometres.
proc ::broscil::define_structure {args} {
    variable structures
    set keys {-family -layer -width_factor -spacing_factor -runs -run_length -fingers -finger_length
        -tiles -tile -under -lead -sections}
    lassign [parse_args define_structure $args $keys {}] options positional
    if {[llength $positional] != 1 || ![regexp {^(0|[1-9][0-9]*)$} [lindex $positional 0]]} {
        fail "define_structure: give one structure number, a whole number of 0 or more without leading zeros"
    }
    set number [lindex $positional 0]
    if {[info exists structures($number)]} {
        fail "define_structure: structure $number is defined twice"
    }
    if {![dict exists $options -family]} {
        fail "define_structure: structure $number needs -family"
    }
    set family [dict get $options -family]
    set needed [dict create \
        none {} \
        serpentine {-layer -width_factor -runs -run_length} \
        coupled {-layer -spacing_factor -runs -run_length} \
        comb {-layer -fingers -finger_length -under} \
        plate {-layer -tiles -tile -under}]
    if {![dict exists $needed $family]} {
        fail "define_structure: structure $number has family '$family'; use one of [join [dict keys $needed] {, }]"
    }
    if {($family eq "none") != ($number == 0)} {
        fail "define_structure: structure 0, and only it, is the reference with family none"
    }
    set allowed [concat -family -lead -sections [dict get $needed $family]]
    dict for {key value} $options {
        if {$key ni $allowed} {
            fail "define_structure: structure $number of family $family takes no $key"
        }
    }
    foreach key [dict get $needed $family] {
        if {![dict exists $options $key]} {
            fail "define_structure: structure $number of family $family needs $key"
        }
    }

    # Check the values
    set entry [dict create number $number name [format s%02d $number] family $family \
        lead 5.0 sections [dict get {none 1 serpentine 50 coupled 50 comb 100 plate 12} $family]]
    dict for {key value} $options {
        set name [string range $key 1 end]
        switch -- $key {
            -family {}
            -layer {
                if {$value ni {Metal1 Metal2 Metal3}} {
                    fail "define_structure: structure $number has layer '$value'; use Metal1, Metal2 or Metal3"
                }
            }
            -under {
                if {$value ni {substrate plane}} {
                    fail "define_structure: structure $number has -under '$value'; use substrate or plane"
                }
            }
            -width_factor - -spacing_factor - -runs - -fingers - -tiles - -sections {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "define_structure: structure $number needs a whole number of at least 1 for $key, not '$value'"
                }
            }
            default {
                check_positive define_structure $key $value
            }
        }
        dict set entry $name $value
    }
    if {$family ne "none"} {
        set sections [dict get $entry sections]
        if {$sections < 10 || $sections > 200} {
            fail "define_structure: structure $number asks for $sections sections; a net has 10 to 200"
        }
    }
    if {$family in {comb plate} && [dict get $entry under] eq "plane" && [dict get $entry layer] eq "Metal1"} {
        fail "define_structure: structure $number: Metal1 has no metal layer below it for a plane; use -under substrate"
    }
    if {$family eq "coupled" && [dict get $entry spacing_factor] ni {1 2 4}} {
        fail "define_structure: structure $number: coupled lines are spaced 1, 2 or 4 times the minimum"
    }

    # Draw it once to check the geometry
    dict set entry geometry [structure::geometry $entry]
    set structures($number) $entry
    return [dict get $entry name]
}

# Return the defined structures in number order
proc ::broscil::structure::all {} {
    set list {}
    foreach number [lsort -integer [array names ::broscil::structures]] {
        lappend list $::broscil::structures($number)
    }
    return $list
}

# Forget every structure
proc ::broscil::structure::clear {} {
    array unset ::broscil::structures
}

# Return one structure by number or name
proc ::broscil::structure::get {key} {
    foreach entry [all] {
        if {[dict get $entry number] eq $key || [dict get $entry name] eq $key} {
            return $entry
        }
    }
    ::broscil::fail "no structure $key is defined"
}

# Snap a drawn coordinate to the grid
# A coordinate off the 5 nm grid is a design error, not something to round away.
proc ::broscil::structure::snap {value} {
    variable grid
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        ::broscil::fail "structure coordinate $value um lies off the $grid um grid"
    }
    return [expr {round($steps) * $grid}]
}

# Make a rectangle
proc ::broscil::structure::rectangle {x1 y1 x2 y2} {
    return [list [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
}

# Make a cut across a horizontal or vertical conductor
# A cut is a strip one database unit thick across the full width; it becomes a node.
proc ::broscil::structure::cut {direction position low high} {
    variable cut
    set position [expr {round($position / $cut) * $cut}]
    if {$direction eq "x"} {
        return [list $position $low [expr {$position + $cut}] $high]
    }
    return [list $low $position $high [expr {$position + $cut}]]
}

# Place cuts along an interval
# Cuts sit at both ends and no farther apart than the spacing.
proc ::broscil::structure::spread {low high spacing} {
    set count [expr {max(1, int(ceil(($high - $low) / $spacing - 1e-9)))}]
    set positions {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend positions [expr {$low + ($high - $low) * $index / double($count)}]
    }
    return $positions
}

# Return a layer's minimum width and spacing
proc ::broscil::structure::rules {layer} {
    set conductor [::broscil::itf::conductor [::broscil::kit_stack] $layer]
    return [list [dict get $conductor width] [dict get $conductor spacing] [dict get $conductor thickness]]
}

# Draw a structure
# Returns signal rectangles that do not overlap, ground rectangles by net, the two pin
# ports, the cuts and the centre-line segments.
proc ::broscil::structure::geometry {entry} {
    set family [dict get $entry family]
    if {$family eq "none"} {
        return [dict create signal {} ground {} pins {} cuts {} segments {} plane {} stacks {}]
    }
    return [stacks $entry [$family $entry]]
}

# Add the via stacks down to Metal1 pins
# A structure above Metal1 ends in a pad on every layer down to Metal1 at each lead's outer
# end, joined by via arrays; the pin is the Metal1 pad. A Metal1 structure's pin is its
# lead's end.
proc ::broscil::structure::stacks {entry drawing} {
    variable pad
    variable via
    variable via_offset
    variable vias
    set layer [dict get $entry layer]
    set pins [dict create]
    set stacks {}
    dict for {pin rectangle} [dict get $drawing pins] {
        lassign $rectangle x1 y1 x2 y2
        set outer [expr {$x1 < 0 ? $x1 : $x2}]
        if {$layer eq "Metal1"} {
            dict set pins $pin [dict create layer Metal1 rectangle $rectangle \
                port [list $outer $y1 [expr {$outer + $::broscil::structure::cut}] $y2]]
            if {$x1 >= 0} {
                dict set pins $pin port [list [expr {$outer - $::broscil::structure::cut}] $y1 $outer $y2]
            }
            continue
        }
        set middle [expr {($y1 + $y2) / 2.0}]
        set inner [expr {$x1 < 0 ? $outer + $pad : $outer - $pad}]
        set box [rectangle $outer [expr {$middle - $pad / 2.0}] $inner [expr {$middle + $pad / 2.0}]]
        set centre [expr {($outer + $inner) / 2.0}]
        set shapes {}
        foreach level {Metal1 Metal2 Metal3} {
            lappend shapes [list $level $box]
            if {$level eq $layer} {
                break
            }
        }
        dict for {name data} $vias {
            lassign $data - - bottom top
            if {[lsearch -exact [lmap shape $shapes {lindex $shape 0}] $top] < 0} {
                continue
            }
            foreach dx {-1 1} {
                foreach dy {-1 1} {
                    set x [expr {$centre + $dx * $via_offset}]
                    set y [expr {$middle + $dy * $via_offset}]
                    lappend shapes [list $name [rectangle [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]]]
                }
            }
        }
        lappend stacks {*}$shapes
        dict set pins $pin [dict create layer Metal1 rectangle $box port $box]
    }

    # Keep the two pads apart
    # 0.3 um clears every spacing rule of Metal1 to Metal3 for pads this size.
    if {$layer ne "Metal1"} {
        if {[overlap [grow [dict get $pins drive rectangle] 0.3] [dict get $pins load rectangle]] > 0} {
            ::broscil::fail "define_structure: the pads of structure [dict get $entry number] lie closer than 0.3 um"
        }
    }
    dict set drawing pins $pins
    dict set drawing stacks $stacks
    return $drawing
}

# Grow a rectangle on every side
proc ::broscil::structure::grow {rectangle amount} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Draw a meander
# Runs along x at the given pitch, joined by turns at alternating ends; the drive lead
# leaves run 0 to the left and the load lead leaves the last run at its free end.
proc ::broscil::structure::meander {width pitch runs length lead spacing} {
    variable clearance
    variable lead_clear
    set half [expr {$width / 2.0}]
    set signal {}
    set cuts {}
    set segments {}
    set last [expr {$runs - 1}]
    set load_side [expr {$runs % 2 ? "right" : "left"}]
    for {set run 0} {$run < $runs} {incr run} {
        set y [expr {$run * $pitch}]

        # Extend the first and last runs into leads
        set left [expr {-$half}]
        set right [expr {$length + $half}]
        set run_length $length
        if {$run == 0} {
            set left [expr {-$lead}]
            set run_length [expr {$run_length + $lead}]
        }
        if {$run == $last} {
            if {$load_side eq "right"} {
                set right [expr {$length + $lead}]
            } else {
                set left [expr {-$lead}]
            }
            set run_length [expr {$run_length + $lead}]
        }
        if {$runs == 1} {
            set right [expr {$length + $lead}]
            set run_length [expr {$length + 2 * $lead}]
        }
        lappend signal [rectangle $left [expr {$y - $half}] $right [expr {$y + $half}]]
        lappend segments [list $run_length $width]

        # Cut the run clear of its turns
        set low [expr {$left == -$lead ? $left + $lead_clear : $half + $clearance * $width}]
        set high [expr {$right > $length + $half ? $right - $lead_clear : $length - $half - $clearance * $width}]
        foreach x [spread $low $high $spacing] {
            lappend cuts [cut x $x [expr {$y - $half}] [expr {$y + $half}]]
        }

        # Turn to the next run
        if {$run < $last} {
            set x [expr {$run % 2 ? 0.0 : $length}]
            lappend signal [rectangle [expr {$x - $half}] [expr {$y + $half}] [expr {$x + $half}] [expr {$y + $pitch - $half}]]
            lappend segments [list $pitch $width]
        }
    }

    # Place the pin ports at the lead ends
    set top [expr {$last * $pitch}]
    set drive [list [expr {-$lead}] [expr {-$half}] [expr {-$lead + $width}] $half]
    if {$load_side eq "right" || $runs == 1} {
        set load [list [expr {$length + $lead - $width}] [expr {$top - $half}] [expr {$length + $lead}] [expr {$top + $half}]]
    } else {
        set load [list [expr {-$lead}] [expr {$top - $half}] [expr {-$lead + $width}] [expr {$top + $half}]]
    }
    return [dict create signal $signal cuts $cuts segments $segments pins [dict create drive $drive load $load] \
        load_side $load_side]
}

# Draw a serpentine
# Width 1x or 2x the minimum, folds 2 um apart, no neighbour.
proc ::broscil::structure::serpentine {entry} {
    variable fold_space
    lassign [rules [dict get $entry layer]] minimum_width minimum_space
    set width [expr {[dict get $entry width_factor] * $minimum_width}]
    set pitch [expr {$width + $fold_space}]
    set spacing [cut_spacing $entry [expr {[dict get $entry runs] * [dict get $entry run_length]}]]
    set drawing [meander $width $pitch [dict get $entry runs] [dict get $entry run_length] [dict get $entry lead] $spacing]
    dict set drawing ground {}
    dict set drawing plane {}
    dict set drawing width $width
    dict set drawing space $fold_space
    return $drawing
}

# Draw coupled lines
# A minimum-width meander with a grounded line between every two runs and outside the
# first and last, all at the chosen spacing. The grounded lines hang from two bars, one
# each side, because the meander parts them; both are ground.
proc ::broscil::structure::coupled {entry} {
    lassign [rules [dict get $entry layer]] width minimum_space
    set space [expr {[dict get $entry spacing_factor] * $minimum_space}]
    set pitch [expr {2 * ($width + $space)}]
    set runs [dict get $entry runs]
    set length [dict get $entry run_length]
    set lead [dict get $entry lead]
    if {$runs < 2} {
        ::broscil::fail "define_structure: coupled lines need at least 2 runs"
    }
    set spacing [cut_spacing $entry [expr {$runs * $length}]]
    set drawing [meander $width $pitch $runs $length $lead $spacing]
    set half [expr {$width / 2.0}]
    set last [expr {$runs - 1}]

    # Place the bars outside the turns
    set left_bar [list [expr {-$half - $space - $width}] [expr {-$half - $space}]]
    set right_bar [list [expr {$length + $half + $space}] [expr {$length + $half + $space + $width}]]
    if {$lead < $width + $space + $width + 1.0} {
        ::broscil::fail "define_structure: the lead of structure [dict get $entry number] must clear the ground bar"
    }

    # Hang a grounded line in every gap from the side the gap is open to
    set left {}
    set right {}
    set left_span {}
    set right_span {}
    for {set gap 0} {$gap < $last} {incr gap} {
        set y [expr {$gap * $pitch + $pitch / 2.0}]
        if {$gap % 2 == 0} {
            lappend left [rectangle [lindex $left_bar 1] [expr {$y - $half}] [expr {$length - $half - $space}] [expr {$y + $half}]]
            lappend left_span $y
        } else {
            lappend right [rectangle [expr {$half + $space}] [expr {$y - $half}] [lindex $right_bar 0] [expr {$y + $half}]]
            lappend right_span $y
        }
    }

    # Run outer lines below the first run and above the last
    set bottom [expr {-$pitch / 2.0}]
    set top [expr {$last * $pitch + $pitch / 2.0}]
    lappend right [rectangle [expr {-$half}] [expr {$bottom - $half}] [lindex $right_bar 0] [expr {$bottom + $half}]]
    lappend right_span $bottom
    if {[dict get $drawing load_side] eq "left"} {
        lappend right [rectangle [expr {-$half}] [expr {$top - $half}] [lindex $right_bar 0] [expr {$top + $half}]]
        lappend right_span $top
    } else {
        lappend left [rectangle [lindex $left_bar 1] [expr {$top - $half}] [expr {$length + $half}] [expr {$top + $half}]]
        lappend left_span $top
    }

    # Join each side's lines with its bar
    set ground [dict create]
    foreach side {left right} {
        set span [lsort -real [set ${side}_span]]
        set bar [set ${side}_bar]
        if {[llength $span]} {
            lappend $side [rectangle [lindex $bar 0] [expr {[lindex $span 0] - $half}] [lindex $bar 1] [expr {[lindex $span end] + $half}]]
        }
        if {[llength [set $side]]} {
            dict set ground vss_$side [set $side]
        }
    }
    dict set drawing ground $ground
    dict set drawing plane {}
    dict set drawing width $width
    dict set drawing space $space
    return $drawing
}

# Draw a fringing comb
# A spine along x with fingers along y at ten times the minimum spacing, over the
# substrate or over a grounded plane one layer down.
proc ::broscil::structure::comb {entry} {
    variable comb_factor
    variable clearance
    variable lead_clear
    variable margin
    variable widest
    lassign [rules [dict get $entry layer]] width minimum_space
    set space [expr {$comb_factor * $minimum_space}]
    set pitch [expr {$width + $space}]
    set fingers [dict get $entry fingers]
    set finger [dict get $entry finger_length]
    set lead [dict get $entry lead]
    set half [expr {$width / 2.0}]
    set spine [expr {$fingers * $pitch}]
    set spacing [cut_spacing $entry [expr {$fingers * $finger + $spine}]]
    set signal {}
    set cuts {}
    set segments {}

    # Draw the spine with its leads
    lappend signal [rectangle [expr {-$lead}] [expr {-$half}] [expr {$spine + $lead}] $half]
    lappend segments [list [expr {$spine + 2 * $lead}] $width]
    foreach x [spread [expr {-$lead + $lead_clear}] [expr {-$half}] $spacing] {
        lappend cuts [cut x $x [expr {-$half}] $half]
    }
    for {set index 1} {$index < $fingers} {incr index} {
        lappend cuts [cut x [expr {$index * $pitch}] [expr {-$half}] $half]
    }
    foreach x [spread [expr {$spine + $half}] [expr {$spine + $lead - $lead_clear}] $spacing] {
        lappend cuts [cut x $x [expr {-$half}] $half]
    }

    # Draw the fingers
    for {set index 0} {$index < $fingers} {incr index} {
        set x [expr {($index + 0.5) * $pitch}]
        lappend signal [rectangle [expr {$x - $half}] $half [expr {$x + $half}] [expr {$half + $finger}]]
        set low [expr {$half + $clearance * $width}]
        if {$low + 0.5 >= $half + $finger} {
            ::broscil::fail "define_structure: the fingers of structure [dict get $entry number] are too short to cut"
        }
        foreach y [spread $low [expr {$half + $finger - 0.5}] $spacing] {
            lappend cuts [cut y $y [expr {$x - $half}] [expr {$x + $half}]]
        }
    }
    set pins [dict create \
        drive [list [expr {-$lead}] [expr {-$half}] [expr {-$lead + $width}] $half] \
        load [list [expr {$spine + $lead - $width}] [expr {-$half}] [expr {$spine + $lead}] $half]]
    set drawing [dict create signal $signal cuts $cuts segments $segments pins $pins ground {} plane {} \
        width $width space $space]
    return [under $entry $drawing [list 0.0 [expr {-$half}] $spine [expr {$half + $finger}]]]
}

# Draw a plate
# Square tiles in a row joined by minimum-width straps. No metal is wider than 29 um,
# inside the kit's slit rule (Slt.c, 30 um), so a large plate is several tiles.
proc ::broscil::structure::plate {entry} {
    variable strap
    variable clearance
    variable lead_clear
    lassign [rules [dict get $entry layer]] width minimum_space
    variable widest
    set tiles [dict get $entry tiles]
    set tile [dict get $entry tile]
    set lead [dict get $entry lead]
    if {$tile > $widest + 1e-9} {
        ::broscil::fail "define_structure: the tiles of structure [dict get $entry number] are $tile um wide; the slit rule allows $widest"
    }
    set half [expr {$width / 2.0}]
    set middle [expr {$tile / 2.0}]
    set pitch [expr {$tile + $strap}]
    set end [expr {$tiles * $pitch - $strap}]
    set spacing [cut_spacing $entry [expr {$tiles * $tile + 2 * $lead}]]
    set signal {}
    set cuts {}
    set segments {}

    # Draw the leads
    lappend signal [rectangle [expr {-$lead}] [expr {$middle - $half}] 0.0 [expr {$middle + $half}]]
    lappend signal [rectangle $end [expr {$middle - $half}] [expr {$end + $lead}] [expr {$middle + $half}]]
    lappend segments [list $lead $width] [list $lead $width]
    foreach x [spread [expr {-$lead + $lead_clear}] [expr {-$clearance * $width}] $spacing] {
        lappend cuts [cut x $x [expr {$middle - $half}] [expr {$middle + $half}]]
    }
    foreach x [spread [expr {$end + $clearance * $width}] [expr {$end + $lead - $lead_clear}] $spacing] {
        lappend cuts [cut x $x [expr {$middle - $half}] [expr {$middle + $half}]]
    }

    # Draw the tiles and straps
    for {set index 0} {$index < $tiles} {incr index} {
        set x [expr {$index * $pitch}]
        lappend signal [rectangle $x 0.0 [expr {$x + $tile}] $tile]
        lappend segments [list $tile $tile]
        foreach position [spread [expr {$x + 1.0}] [expr {$x + $tile - 1.0}] $spacing] {
            lappend cuts [cut x $position 0.0 $tile]
        }
        if {$index < $tiles - 1} {
            lappend signal [rectangle [expr {$x + $tile}] [expr {$middle - $half}] [expr {$x + $pitch}] [expr {$middle + $half}]]
            lappend segments [list $strap $width]
            lappend cuts [cut x [expr {$x + $tile + $strap / 2.0}] [expr {$middle - $half}] [expr {$middle + $half}]]
        }
    }
    set pins [dict create \
        drive [list [expr {-$lead}] [expr {$middle - $half}] [expr {-$lead + $width}] [expr {$middle + $half}]] \
        load [list [expr {$end + $lead - $width}] [expr {$middle - $half}] [expr {$end + $lead}] [expr {$middle + $half}]]]
    set drawing [dict create signal $signal cuts $cuts segments $segments pins $pins ground {} plane {} \
        width $width space 0.0]
    return [under $entry $drawing [list 0.0 0.0 $end $tile]]
}

# Add the grounded plane one layer down
proc ::broscil::structure::under {entry drawing body} {
    variable margin
    variable widest
    variable below
    if {[dict get $entry under] ne "plane"} {
        return $drawing
    }
    lassign $body x1 y1 x2 y2
    set plane [rectangle [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    lassign $plane px1 py1 px2 py2
    if {min($px2 - $px1, $py2 - $py1) > $widest + 1e-9} {
        ::broscil::fail "define_structure: the plane of structure [dict get $entry number] is [expr {min($px2 - $px1, $py2 - $py1)}] um wide; the slit rule allows $widest"
    }
    set layer [dict get $below [dict get $entry layer]]
    dict set drawing plane [dict create layer $layer net vss_plane rectangle $plane]
    dict set drawing ground [dict create vss_plane [list $plane]]
    return $drawing
}

# Choose the cut spacing
# The fine network has about four sections for each one written, so that merging them
# keeps every corner in a small piece of its own; the spacing asked for is at least 0.25 um.
proc ::broscil::structure::cut_spacing {entry length} {
    return [expr {max(0.25, $length / (4.0 * [dict get $entry sections]))}]
}

# Compute a structure's regressors
# Squares per layer from the centre-line segments of the driver-to-load path (a comb's
# fingers carry no current and are left out); area over distance for same-layer ground
# edges within five minimum spacings, for the plane one layer down, and for the substrate.
# The via arrays in series, which the stacks to Metal1 add above Metal1, are counted but are
# no fit term: their resistance is the ITF's, held as a known offset (design review SD-3).
proc ::broscil::structure::regressors {entry} {
    variable terms
    variable reach
    variable below
    set values [dict create]
    foreach term [linsert $terms 3 via_levels] {
        dict set values $term 0.0
    }
    if {[dict get $entry family] eq "none"} {
        return $values
    }
    set layer [dict get $entry layer]
    set geometry [dict get $entry geometry]
    set stack [::broscil::kit_stack]
    set conductor [::broscil::itf::conductor $stack $layer]
    set thickness [dict get $conductor thickness]
    set bottom [dict get $conductor bottom]

    # Count squares
    dict set values squares_$layer [squares $geometry]

    # Count the via arrays in series, one a level at each pin
    set levels 0
    foreach shape [dict get $geometry stacks] {
        if {[string match Via* [lindex $shape 0]]} {
            incr levels
        }
    }
    dict set values via_levels [expr {$levels / 4.0}]

    # Sum facing ground edges on the same layer
    # An edge pair with any other shape of the layer between them is shielded.
    set limit [expr {$reach * [dict get $conductor spacing]}]
    set same 0.0
    set grounds {}
    dict for {net rectangles} [dict get $geometry ground] {
        if {[dict get $geometry plane] eq "" || $net ne [dict get [dict get $geometry plane] net]} {
            lappend grounds {*}$rectangles
        }
    }
    set shapes [concat [dict get $geometry signal] $grounds]
    foreach signal [dict get $geometry signal] {
        foreach ground $grounds {
            lassign [facing $signal $ground $limit] ratio gap
            if {$ratio > 0 && ![shielded $gap $signal $ground $shapes]} {
                set same [expr {$same + $ratio * $thickness}]
            }
        }
    }
    dict set values same_layer $same

    # Split the area over the plane and over the substrate
    set area 0.0
    set covered 0.0
    set plane [dict get $geometry plane]
    foreach signal [dict get $geometry signal] {
        lassign $signal x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
        if {$plane ne ""} {
            set covered [expr {$covered + [overlap $signal [dict get $plane rectangle]]}]
        }
    }
    if {$plane ne ""} {
        set lower [::broscil::itf::conductor $stack [dict get $plane layer]]
        dict set values layer_below [expr {$covered / ($bottom - [dict get $lower top])}]
    }
    dict set values substrate [expr {($area - $covered) / $bottom}]
    return $values
}

# Count the centre line's squares of a drawing's segments
proc ::broscil::structure::squares {geometry} {
    set squares 0.0
    foreach segment [dict get $geometry segments] {
        lassign $segment length width
        set squares [expr {$squares + $length / $width}]
    }
    return $squares
}

# Return the facing length over the gap of two rectangles within a reach
# Also returns the rectangle of the gap between them.
proc ::broscil::structure::facing {a b limit} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set run_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set run_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
    set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    if {$run_x > 0 && $gap_y > 0 && $gap_y <= $limit} {
        set low [expr {min($ay2, $by2)}]
        return [list [expr {$run_x / $gap_y}] [list [expr {max($ax1, $bx1)}] $low [expr {min($ax2, $bx2)}] [expr {$low + $gap_y}]]]
    }
    if {$run_y > 0 && $gap_x > 0 && $gap_x <= $limit} {
        set low [expr {min($ax2, $bx2)}]
        return [list [expr {$run_y / $gap_x}] [list $low [expr {max($ay1, $by1)}] [expr {$low + $gap_x}] [expr {min($ay2, $by2)}]]]
    }
    return {0.0 {}}
}

# Tell whether any other shape lies in a gap
proc ::broscil::structure::shielded {gap a b shapes} {
    foreach shape $shapes {
        if {$shape ne $a && $shape ne $b && [overlap $gap $shape] > 0} {
            return 1
        }
    }
    return 0
}

# Return the overlap area of two rectangles
proc ::broscil::structure::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$width > 0 && $height > 0 ? $width * $height : 0.0}]
}

# Check the rank of the odd design matrices
# Every term needs two nonzero odd rows and two nonzero even rows; the odd matrix, columns
# scaled to unit length with an intercept, must have full rank and a condition number of
# at most 1e6. A failure names the first term that is missing or dependent. On the shuttle
# the resistance terms are checked on the serpentines and coupled lines alone, whose
# resistance is a design figure, and the capacitance terms on every structure (design
# review SD-4); a table of rows given with -terms is checked as one matrix.
proc ::broscil::check_rank {args} {
    lassign [parse_args check_rank $args {-terms} {}] options positional
    if {[llength $positional] > 1} {
        fail "check_rank: give at most one table of rows"
    }
    if {[llength $positional]} {
        set terms [expr {[dict exists $options -terms] ? [dict get $options -terms] : $structure::terms}]
        return [structure::rank [lindex $positional 0] $terms]
    }
    set resistance {}
    set capacitance {}
    foreach entry [structure::all] {
        if {[dict get $entry family] eq "none"} {
            continue
        }
        set row [list [dict get $entry number] [structure::regressors $entry]]
        lappend capacitance $row
        if {[dict get $entry family] in $structure::resistance_families} {
            lappend resistance $row
        }
    }
    return [dict create \
        resistance [structure::rank $resistance $structure::resistance_terms] \
        capacitance [structure::rank $capacitance $structure::capacitance_terms]]
}

# Check one odd design matrix
proc ::broscil::structure::rank {rows terms} {
    # Split the rows by parity
    set odd {}
    set even {}
    foreach row $rows {
        lassign $row number values
        foreach term $terms {
            if {![dict exists $values $term] || ![::broscil::is_number [dict get $values $term]]} {
                ::broscil::fail "check_rank: structure $number has no number for term $term"
            }
        }
        if {$number % 2} {
            lappend odd $row
        } else {
            lappend even $row
        }
    }

    # Count nonzero rows per term
    foreach term $terms {
        foreach parity {odd even} {
            set count 0
            foreach row [set $parity] {
                if {abs([dict get [lindex $row 1] $term]) > 0} {
                    incr count
                }
            }
            if {$count < 2} {
                ::broscil::fail "check_rank: term $term is nonzero in $count $parity structures; it needs 2" RANK
            }
        }
    }

    # Build the scaled odd matrix with an intercept
    set columns {}
    foreach term [concat $terms intercept] {
        set column {}
        foreach row $odd {
            lappend column [expr {$term eq "intercept" ? 1.0 : double([dict get [lindex $row 1] $term])}]
        }
        set norm [expr {sqrt([::math::linearalgebra::dotproduct $column $column])}]
        lappend columns [::math::linearalgebra::scale [expr {1.0 / $norm}] $column]
    }
    if {[llength $odd] < [llength $columns]} {
        ::broscil::fail "check_rank: [llength $odd] odd structures cannot fix [llength $columns] coefficients" RANK
    }

    # Find the first dependent column
    set basis {}
    foreach term [concat $terms intercept] column $columns {
        set residual $column
        foreach vector $basis {
            set residual [::math::linearalgebra::axpy [expr {-[::math::linearalgebra::dotproduct $residual $vector]}] $vector $residual]
        }
        set norm [expr {sqrt([::math::linearalgebra::dotproduct $residual $residual])}]
        if {$norm < 1e-6} {
            ::broscil::fail "check_rank: the odd design matrix is rank deficient: term $term depends on the terms before it" RANK
        }
        lappend basis [::math::linearalgebra::scale [expr {1.0 / $norm}] $residual]
    }

    # Check the condition number
    set matrix [::math::linearalgebra::transpose $columns]
    lassign [::math::linearalgebra::determineSVD $matrix] left singular right
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    set condition [expr {$smallest > 0 ? $largest / $smallest : Inf}]
    if {$condition > 1e6} {
        ::broscil::fail "check_rank: the odd design matrix has condition number [format %.3g $condition], above 1e6" RANK
    }
    return [dict create odd [llength $odd] even [llength $even] terms [llength $columns] condition $condition]
}

# namespace ::broscil::structure
