# Two-dimensional Laplace solver for wire cross-sections

namespace eval ::broscil::laplace {
    # Vacuum permittivity in fF/um
    variable epsilon0 8.8541878128e-3

    # Stop when the residual falls by this factor
    variable tolerance 1e-10
    variable iterations 4000
}

# Make graded grid lines
# Every key is a line. Spacing is fine at each refined coordinate and grows by the ratio
# away from it, up to the largest spacing; an interval is filled by equal steps of the
# integral of one over the spacing, so the grading is smooth.
proc ::broscil::laplace::mesh {keys refined fine coarse {ratio 1.3}} {
    if {$fine <= 0 || $coarse < $fine || $ratio <= 1.0} {
        ::broscil::fail "laplace mesh: needs 0 < fine <= coarse and a ratio above 1"
    }
    set keys [lsort -real -unique $keys]
    if {[llength $keys] < 2} {
        ::broscil::fail "laplace mesh: needs at least two key coordinates"
    }
    set lines [list [lindex $keys 0]]
    foreach low [lrange $keys 0 end-1] high [lrange $keys 1 end] {
        if {$high - $low < 1e-9} {
            continue
        }

        # Integrate one over the spacing across the interval
        set steps 400
        set width [expr {double($high - $low) / $steps}]
        set running {0.0}
        set total 0.0
        for {set step 0} {$step < $steps} {incr step} {
            set x [expr {$low + ($step + 0.5) * $width}]
            set total [expr {$total + $width / [spacing $x $refined $fine $coarse $ratio]}]
            lappend running $total
        }

        # Place the lines at equal steps of the integral
        set count [expr {max(1, int(ceil($total - 1e-9)))}]
        set step 0
        for {set line 1} {$line < $count} {incr line} {
            set target [expr {$total * $line / $count}]
            while {[lindex $running [expr {$step + 1}]] < $target} {
                incr step
            }
            set before [lindex $running $step]
            set after [lindex $running [expr {$step + 1}]]
            lappend lines [expr {$low + ($step + ($target - $before) / ($after - $before)) * $width}]
        }
        lappend lines $high
    }
    return $lines
}

# Return the grid spacing wanted at one coordinate
proc ::broscil::laplace::spacing {x refined fine coarse ratio} {
    set distance 1e30
    foreach point $refined {
        set distance [expr {min($distance, abs($x - $point))}]
    }
    return [expr {min($coarse, $fine + ($ratio - 1.0) * $distance)}]
}

# Halve every grid interval
proc ::broscil::laplace::halve {lines} {
    set halved [list [lindex $lines 0]]
    foreach low [lrange $lines 0 end-1] high [lrange $lines 1 end] {
        lappend halved [expr {($low + $high) / 2.0}] $high
    }
    return $halved
}

# Build a wire cross-section from an ITF stack
# Lines are {name potential x1 x2} on the layer, in a domain from x = 0 to the width with
# symmetry walls at both sides; the substrate at the stack's base is ground, and -below
# LAYER adds a grounded plane across the domain on that layer. Grid lines fall on
# every conductor edge and dielectric interface, fine at conductor edges.
proc ::broscil::laplace::wire_section {stack args} {
    lassign [::broscil::parse_args wire_section $args {-layer -lines -width -below -fine -coarse} {}] options positional
    foreach key {-layer -lines -width} {
        if {![dict exists $options $key]} {
            ::broscil::fail "wire_section: needs $key"
        }
    }
    set fine [expr {[dict exists $options -fine] ? [dict get $options -fine] : 0.01}]
    set coarse [expr {[dict exists $options -coarse] ? [dict get $options -coarse] : 1.0}]
    set width [dict get $options -width]
    ::broscil::check_positive wire_section -width $width
    set conductor [::broscil::itf::conductor $stack [dict get $options -layer]]
    set bottom [dict get $conductor bottom]
    set top [dict get $conductor top]

    # Place the lines
    set conductors {}
    set xkeys [list 0.0 $width]
    set zkeys [list $bottom $top]
    set zrefined [list $bottom $top]
    foreach line [dict get $options -lines] {
        if {[llength $line] != 4} {
            ::broscil::fail "wire_section: a line is {name potential x1 x2}, not '$line'"
        }
        lassign $line name potential x1 x2
        if {![::broscil::is_number $x1] || ![::broscil::is_number $x2] || $x1 < 0 || $x2 > $width + 1e-9 || $x2 <= $x1} {
            ::broscil::fail "wire_section: line $name from $x1 to $x2 does not lie inside 0 to $width um"
        }
        lappend conductors [list $name $potential [list box $x1 $bottom $x2 $top]]
        lappend xkeys $x1 $x2
    }
    if {[dict exists $options -below] && [dict get $options -below] ne ""} {
        set plane [::broscil::itf::conductor $stack [dict get $options -below]]
        lappend conductors [list plane 0.0 [list box 0.0 [dict get $plane bottom] $width [dict get $plane top]]]
        lappend zkeys [dict get $plane bottom] [dict get $plane top]
        lappend zrefined [dict get $plane top]
    }

    # Stack the dielectrics
    set layers {}
    foreach layer [dict get $stack dielectrics] {
        lappend layers [list [dict get $layer bottom] [dict get $layer top] [dict get $layer permittivity]]
        lappend zkeys [dict get $layer bottom] [dict get $layer top]
    }
    set xs [mesh $xkeys [lrange $xkeys 2 end] $fine $coarse]
    set zs [mesh $zkeys $zrefined $fine $coarse]
    return [dict create x $xs z $zs layers $layers conductors $conductors ground_bottom 1]
}

# Solve one cross-section
# The section is a dict:
#   x, z         grid lines, ascending; z grows upward
#   layers       dielectric bands {bottom top permittivity}, covering every grid cell
#   conductors   {name potential shape}; shape is {box x1 z1 x2 z2}, {disc x z radius} or
#                {beyond x z radius}, the region outside a circle
#   ground_bottom  1 to hold the bottom line at 0 V (the substrate)
#   media        optional boxes {x1 z1 x2 z2}; a cell whose centre lies in none holds no
#                field, which makes the solver a sheet-resistance solver of a drawn shape
# Every other boundary is a symmetry wall (no flux). Returns the capacitance per length of
# the conductors at 1 V to all others, from the field energy and from the charge, in fF/um,
# the charge of each conductor and the iterations used.
proc ::broscil::laplace::solve {section} {
    check_grid $section
    set xs [dict get $section x]
    set zs [dict get $section z]
    set bottom_ground [expr {[dict exists $section ground_bottom] && [dict get $section ground_bottom]}]
    set permittivity [row_permittivity $zs [dict get $section layers]]
    set media [expr {[dict exists $section media] ? [dict get $section media] : ""}]
    set filled [fill_cells $xs $zs $media]

    # Hold the nodes and number the rest
    lassign [read_conductors [dict get $section conductors]] names potentials shapes
    set held [hold_nodes $xs $zs $shapes $bottom_ground]
    lappend names bottom
    lappend potentials 0.0
    lappend shapes {}
    lassign [number_free $held] free unknowns

    # Solve and measure
    set edges [assemble_edges $xs $zs $permittivity $filled $held $free $shapes]
    lassign [node_rows $edges $unknowns $potentials] diagonal lower upper right
    lassign [conjugate_gradient $diagonal $lower $upper $right] potential used
    lassign [measure_edges $edges $potential $potentials] energy charges
    lassign [sum_charges $names $potentials $charges] charge by_name
    return [dict create energy_capacitance $energy charge_capacitance $charge charges $by_name \
        iterations $used nodes [expr {[llength $xs] * [llength $zs]}] unknowns $unknowns]
}

# Check the section's keys and grid lines
proc ::broscil::laplace::check_grid {section} {
    foreach key {x z layers conductors} {
        if {![dict exists $section $key]} {
            ::broscil::fail "laplace solve: the section has no $key"
        }
    }
    foreach lines [list [dict get $section x] [dict get $section z]] {
        if {[llength $lines] < 3} {
            ::broscil::fail "laplace solve: the grid needs at least three lines an axis"
        }
        foreach low [lrange $lines 0 end-1] high [lrange $lines 1 end] {
            if {![::broscil::is_number $low] || ![::broscil::is_number $high] || $high <= $low} {
                ::broscil::fail "laplace solve: grid lines must be numbers in ascending order"
            }
        }
    }
}

# Find each cell row's permittivity
# Returns one value a row, in fF/um.
proc ::broscil::laplace::row_permittivity {zs layers} {
    variable epsilon0
    set permittivity {}
    for {set j 0} {$j < [llength $zs] - 1} {incr j} {
        set middle [expr {([lindex $zs $j] + [lindex $zs [expr {$j + 1}]]) / 2.0}]
        set found ""
        foreach layer $layers {
            lassign $layer low high value
            if {$middle >= $low && $middle <= $high} {
                set found $value
                break
            }
        }
        if {$found eq "" || ![::broscil::is_number $found] || $found <= 0} {
            ::broscil::fail "laplace solve: no dielectric holds z = [format %.4g $middle] um"
        }
        lappend permittivity [expr {$epsilon0 * $found}]
    }
    return $permittivity
}

# Mark the cells that hold a medium
# Returns 1 or 0 a cell, row by row; every cell holds one where there are no media.
proc ::broscil::laplace::fill_cells {xs zs media} {
    set nx [llength $xs]
    set nz [llength $zs]
    set filled [lrepeat [expr {($nx - 1) * ($nz - 1)}] 1]
    if {$media ne ""} {
        for {set j 0} {$j < $nz - 1} {incr j} {
            set z [expr {([lindex $zs $j] + [lindex $zs [expr {$j + 1}]]) / 2.0}]
            for {set i 0} {$i < $nx - 1} {incr i} {
                set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
                set inside 0
                foreach box $media {
                    lassign $box x1 z1 x2 z2
                    if {$x > $x1 && $x < $x2 && $z > $z1 && $z < $z2} {
                        set inside 1
                        break
                    }
                }
                lset filled [expr {$j * ($nx - 1) + $i}] $inside
            }
        }
    }
    return $filled
}

# Check the conductors
# Returns their names, potentials and shapes as three lists.
proc ::broscil::laplace::read_conductors {conductors} {
    set names {}
    set potentials {}
    set shapes {}
    foreach conductor $conductors {
        lassign $conductor name potential shape
        if {![::broscil::is_number $potential]} {
            ::broscil::fail "laplace solve: conductor $name has potential '$potential'"
        }
        check_shape $shape
        lappend names $name
        lappend potentials $potential
        lappend shapes $shape
    }
    return [list $names $potentials $shapes]
}

# Mark the nodes that conductors hold
# A node on a conductor's edge belongs to it; the first conductor listed wins. Returns the
# holding conductor's index a node, -1 for a free node; the grounded bottom line takes the
# index after the last shape.
proc ::broscil::laplace::hold_nodes {xs zs shapes bottom_ground} {
    set nx [llength $xs]
    set nz [llength $zs]
    set held [lrepeat [expr {$nx * $nz}] -1]
    set count 0
    for {set j 0} {$j < $nz} {incr j} {
        set z [lindex $zs $j]
        for {set i 0} {$i < $nx} {incr i} {
            set x [lindex $xs $i]
            set node [expr {$j * $nx + $i}]
            set index 0
            foreach shape $shapes {
                if {[inside $shape $x $z]} {
                    lset held $node $index
                    incr count
                    break
                }
                incr index
            }
            if {[lindex $held $node] < 0 && $j == 0 && $bottom_ground} {
                lset held $node [llength $shapes]
            }
        }
    }
    if {$count == 0} {
        ::broscil::fail "laplace solve: no grid node lies on a conductor"
    }
    return $held
}

# Number the free nodes
# Returns each node's unknown, -1 for a held node, and the count of unknowns.
proc ::broscil::laplace::number_free {held} {
    set free [lrepeat [llength $held] -1]
    set unknowns 0
    for {set node 0} {$node < [llength $held]} {incr node} {
        if {[lindex $held $node] < 0} {
            lset free $node $unknowns
            incr unknowns
        }
    }
    if {$unknowns == 0} {
        ::broscil::fail "laplace solve: every node is held by a conductor"
    }
    return [list $free $unknowns]
}

# Assemble the edges
# An edge from a free node to a held node ends where the segment meets the held
# conductor's boundary, so that curved boundaries keep their true distance. Returns
# {kind index kind index conductance} an edge, a kind being free or held.
proc ::broscil::laplace::assemble_edges {xs zs permittivity filled held free shapes} {
    set nx [llength $xs]
    set nz [llength $zs]
    set edges {}
    for {set j 0} {$j < $nz} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set node [expr {$j * $nx + $i}]
            foreach {di dj} {1 0 0 1} {
                set i2 [expr {$i + $di}]
                set j2 [expr {$j + $dj}]
                if {$i2 >= $nx || $j2 >= $nz} {
                    continue
                }
                set other [expr {$j2 * $nx + $i2}]
                lassign [edge_face $xs $zs $permittivity $filled $i $j $di] length face
                if {$face == 0} {
                    continue
                }
                set a [lindex $held $node]
                set b [lindex $held $other]
                if {$a >= 0 && $b >= 0} {
                    if {$a != $b} {
                        lappend edges [list held $a held $b [expr {$face / $length}]]
                    }
                    continue
                }
                if {$a < 0 && $b < 0} {
                    lappend edges [list free [lindex $free $node] free [lindex $free $other] [expr {$face / $length}]]
                    continue
                }

                # Shorten the edge to the held conductor's boundary
                if {$a < 0} {
                    set from [list [lindex $xs $i] [lindex $zs $j]]
                    set to [list [lindex $xs $i2] [lindex $zs $j2]]
                    set start [lindex $free $node]
                    set holder $b
                } else {
                    set from [list [lindex $xs $i2] [lindex $zs $j2]]
                    set to [list [lindex $xs $i] [lindex $zs $j]]
                    set start [lindex $free $other]
                    set holder $a
                }
                set fraction [expr {$holder < [llength $shapes] - 1 ? [crossing [lindex $shapes $holder] $from $to] : 1.0}]
                lappend edges [list free $start held $holder [expr {$face / ($length * $fraction)}]]
            }
        }
    }
    return $edges
}

# Measure the edge from node i, j to its right (along_x 1) or upper neighbour
# Returns the edge's length and its face: the half cells on either side that hold a
# medium, times their permittivity.
proc ::broscil::laplace::edge_face {xs zs permittivity filled i j along_x} {
    set nx [llength $xs]
    set nz [llength $zs]
    if {$along_x} {
        set length [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        set face 0.0
        if {$j > 0} {
            set cell [lindex $filled [expr {($j - 1) * ($nx - 1) + $i}]]
            set face [expr {$face + $cell * [lindex $permittivity [expr {$j - 1}]] * ([lindex $zs $j] - [lindex $zs [expr {$j - 1}]]) / 2.0}]
        }
        if {$j < $nz - 1} {
            set cell [lindex $filled [expr {$j * ($nx - 1) + $i}]]
            set face [expr {$face + $cell * [lindex $permittivity $j] * ([lindex $zs [expr {$j + 1}]] - [lindex $zs $j]) / 2.0}]
        }
    } else {
        set length [expr {[lindex $zs [expr {$j + 1}]] - [lindex $zs $j]}]
        set face 0.0
        if {$i > 0} {
            set cell [lindex $filled [expr {$j * ($nx - 1) + $i - 1}]]
            set face [expr {$face + $cell * ([lindex $xs $i] - [lindex $xs [expr {$i - 1}]]) / 2.0}]
        }
        if {$i < $nx - 1} {
            set cell [lindex $filled [expr {$j * ($nx - 1) + $i}]]
            set face [expr {$face + $cell * ([lindex $xs [expr {$i + 1}]] - [lindex $xs $i]) / 2.0}]
        }
        set face [expr {$face * [lindex $permittivity $j]}]
    }
    return [list $length $face]
}

# Build the matrix rows and the right-hand side
# Returns the diagonal, the rows below and above it as {column conductance ...} lists,
# and the right-hand side.
proc ::broscil::laplace::node_rows {edges unknowns potentials} {
    set diagonal [lrepeat $unknowns 0.0]
    set right [lrepeat $unknowns 0.0]
    set lower [lrepeat $unknowns {}]
    set upper [lrepeat $unknowns {}]
    foreach edge $edges {
        lassign $edge kind_a a kind_b b conductance
        if {$kind_a eq "free"} {
            lset diagonal $a [expr {[lindex $diagonal $a] + $conductance}]
        }
        if {$kind_b eq "free"} {
            lset diagonal $b [expr {[lindex $diagonal $b] + $conductance}]
        }
        if {$kind_a eq "free" && $kind_b eq "free"} {
            set low [expr {min($a, $b)}]
            set high [expr {max($a, $b)}]
            set row [lindex $lower $high]
            lappend row $low $conductance
            lset lower $high $row
            set row [lindex $upper $low]
            lappend row $high $conductance
            lset upper $low $row
        } elseif {$kind_a eq "free"} {
            lset right $a [expr {[lindex $right $a] + $conductance * [lindex $potentials $b]}]
        }
    }

    # Fix the nodes that no medium touches at 0 V
    # They have no edge, so their value never enters the energy or a charge.
    set diagonal [lmap value $diagonal {expr {$value == 0 ? 1.0 : $value}}]
    return [list $diagonal $lower $upper $right]
}

# Sum the field energy and each conductor's charge over the edges
# Returns twice the field energy and a charge a conductor.
proc ::broscil::laplace::measure_edges {edges potential potentials} {
    set energy 0.0
    set charges [lrepeat [llength $potentials] 0.0]
    foreach edge $edges {
        lassign $edge kind_a a kind_b b conductance
        set va [expr {$kind_a eq "free" ? [lindex $potential $a] : [lindex $potentials $a]}]
        set vb [expr {$kind_b eq "free" ? [lindex $potential $b] : [lindex $potentials $b]}]
        set energy [expr {$energy + $conductance * ($va - $vb) * ($va - $vb)}]
        if {$kind_a eq "held"} {
            lset charges $a [expr {[lindex $charges $a] + $conductance * ($va - $vb)}]
        }
        if {$kind_b eq "held"} {
            lset charges $b [expr {[lindex $charges $b] + $conductance * ($vb - $va)}]
        }
    }
    return [list $energy $charges]
}

# Sum the charge of the conductors at 1 V
# Returns that capacitance and a dict of the charge by conductor name.
proc ::broscil::laplace::sum_charges {names potentials charges} {
    set driven 0.0
    set charge 0.0
    set by_name [dict create]
    foreach name $names value $potentials q $charges {
        dict set by_name $name [expr {([dict exists $by_name $name] ? [dict get $by_name $name] : 0.0) + $q}]
        if {$value != 0} {
            set driven [expr {$driven + $value * $value}]
            set charge [expr {$charge + $q / $value}]
        }
    }
    if {$driven == 0} {
        ::broscil::fail "laplace solve: no conductor is driven"
    }
    return [list $charge $by_name]
}

# Check a conductor shape
proc ::broscil::laplace::check_shape {shape} {
    set kind [lindex $shape 0]
    set sizes [dict create box 5 disc 4 beyond 4]
    if {![dict exists $sizes $kind] || [llength $shape] != [dict get $sizes $kind]} {
        ::broscil::fail "laplace solve: a shape is {box x1 z1 x2 z2}, {disc x z r} or {beyond x z r}, not '$shape'"
    }
    foreach value [lrange $shape 1 end] {
        if {![::broscil::is_number $value]} {
            ::broscil::fail "laplace solve: shape '$shape' holds a value that is not a number"
        }
    }
    if {$kind eq "box"} {
        lassign $shape - x1 z1 x2 z2
        if {$x2 <= $x1 || $z2 <= $z1} {
            ::broscil::fail "laplace solve: box '$shape' has no area"
        }
    } elseif {[lindex $shape 3] <= 0} {
        ::broscil::fail "laplace solve: circle '$shape' needs a positive radius"
    }
}

# Tell whether a point lies on a shape
proc ::broscil::laplace::inside {shape x z} {
    set tolerance 1e-9
    switch -- [lindex $shape 0] {
        box {
            lassign $shape - x1 z1 x2 z2
            return [expr {$x >= $x1 - $tolerance && $x <= $x2 + $tolerance && $z >= $z1 - $tolerance && $z <= $z2 + $tolerance}]
        }
        disc {
            lassign $shape - cx cz radius
            return [expr {hypot($x - $cx, $z - $cz) <= $radius + $tolerance}]
        }
        beyond {
            lassign $shape - cx cz radius
            return [expr {hypot($x - $cx, $z - $cz) >= $radius - $tolerance}]
        }
    }
}

# Return where a grid segment meets a shape's boundary
# The segment runs from a free point to a held one along one axis; the result is the
# fraction of its length, at least a thousandth so that no conductance is unbounded.
proc ::broscil::laplace::crossing {shape from to} {
    lassign $from x0 z0
    lassign $to x1 z1
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[inside $shape [expr {$x0 + $middle * ($x1 - $x0)}] [expr {$z0 + $middle * ($z1 - $z0)}]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {max(1e-3, $high)}]
}

# Solve the node equations by conjugate gradients
# The preconditioner is the incomplete Cholesky factor with no fill, (D + L) D^-1 (D + L^T).
proc ::broscil::laplace::conjugate_gradient {diagonal lower upper right} {
    variable tolerance
    variable iterations
    set count [llength $diagonal]

    # Factor the preconditioner's diagonal
    set factor {}
    foreach a $diagonal row $lower {
        set value $a
        foreach {column conductance} $row {
            set value [expr {$value - $conductance * $conductance / [lindex $factor $column]}]
        }
        if {$value <= 0} {
            ::broscil::fail "laplace solve: the preconditioner broke down"
        }
        lappend factor $value
    }

    set x [lrepeat $count 0.0]
    set residual $right
    set norm0 0.0
    foreach value $right {
        set norm0 [expr {$norm0 + $value * $value}]
    }
    if {$norm0 == 0} {
        return [list $x 0]
    }
    set z [precondition $factor $lower $upper $residual]
    set direction $z
    set rho 0.0
    foreach r $residual q $z {
        set rho [expr {$rho + $r * $q}]
    }
    for {set step 1} {$step <= $iterations} {incr step} {
        # Multiply the matrix by the direction
        set product {}
        foreach a $diagonal p $direction row_low $lower row_high $upper {
            set value [expr {$a * $p}]
            foreach {column conductance} $row_low {
                set value [expr {$value - $conductance * [lindex $direction $column]}]
            }
            foreach {column conductance} $row_high {
                set value [expr {$value - $conductance * [lindex $direction $column]}]
            }
            lappend product $value
        }
        set curvature 0.0
        foreach p $direction q $product {
            set curvature [expr {$curvature + $p * $q}]
        }
        set alpha [expr {$rho / $curvature}]

        # Step and test the residual
        set x [lmap value $x p $direction {expr {$value + $alpha * $p}}]
        set residual [lmap r $residual q $product {expr {$r - $alpha * $q}}]
        set norm 0.0
        foreach r $residual {
            set norm [expr {$norm + $r * $r}]
        }
        if {$norm <= $tolerance * $tolerance * $norm0} {
            return [list $x $step]
        }
        set z [precondition $factor $lower $upper $residual]
        set next 0.0
        foreach r $residual q $z {
            set next [expr {$next + $r * $q}]
        }
        set beta [expr {$next / $rho}]
        set rho $next
        set direction [lmap q $z p $direction {expr {$q + $beta * $p}}]
    }
    ::broscil::fail "laplace solve: no convergence in $iterations iterations"
}

# Apply the incomplete Cholesky preconditioner
proc ::broscil::laplace::precondition {factor lower upper residual} {
    # Solve forward with D + L
    set forward {}
    foreach d $factor row $lower r $residual {
        set value $r
        foreach {column conductance} $row {
            set value [expr {$value + $conductance * [lindex $forward $column]}]
        }
        lappend forward [expr {$value / $d}]
    }

    # Solve backward with I + D^-1 L^T
    set result $forward
    for {set index [expr {[llength $factor] - 1}]} {$index >= 0} {incr index -1} {
        set value 0.0
        foreach {column conductance} [lindex $upper $index] {
            set value [expr {$value + $conductance * [lindex $result $column]}]
        }
        lset result $index [expr {[lindex $result $index] + $value / [lindex $factor $index]}]
    }
    return $result
}

# namespace ::broscil::laplace
