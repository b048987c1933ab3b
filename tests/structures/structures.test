# Wire structures, fit terms, sizing and driver resistance

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Load the kit
# Only its ITF is read here; no test starts a tool.
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
::broscil::load_kit ihp-sg13g2
set shuttle [file join $test_root structures shuttle.tcl]
set liberty [file join $test_root liberty broscil_typ_1p20V_25C.lib]

# Source the shuttle table as the flow does
# The table calls define_structure unqualified, so it runs in the broscil namespace.
proc load_shuttle {} {
    ::broscil::structure::clear
    namespace eval ::broscil [list source $::shuttle]
}

puts "structures.test: define_structure"

test structures-1.1 {9 sections is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20 -sections 9
} -returnCodes error -result {define_structure: structure 1 asks for 9 sections; a net has 10 to 200}

test structures-1.2 {10 sections is accepted} -setup ::broscil::structure::clear -body {
    set name [::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20 -sections 10]
    list $name [dict get [::broscil::structure::get 1] sections]
} -result {s01 10}

test structures-1.3 {200 sections is accepted} -setup ::broscil::structure::clear -body {
    set name [::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20 -sections 200]
    list $name [dict get [::broscil::structure::get 1] sections]
} -result {s01 200}

test structures-1.4 {201 sections is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20 -sections 201
} -returnCodes error -result {define_structure: structure 1 asks for 201 sections; a net has 10 to 200}

test structures-1.5 {an unknown family is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family spiral -layer Metal2
} -returnCodes error -match glob -result {define_structure: structure 1 has family 'spiral'; use one of none, serpentine, *}

test structures-1.6 {structure 0 of a wire family is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 0 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20
} -returnCodes error -result {define_structure: structure 0, and only it, is the reference with family none}

test structures-1.7 {family none on a structure other than 0 is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family none
} -returnCodes error -result {define_structure: structure 0, and only it, is the reference with family none}

test structures-1.8 {the reference is accepted} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 0 -family none
} -result s00

test structures-1.9 {an option of another family is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20 -fingers 4
} -returnCodes error -result {define_structure: structure 1 of family serpentine takes no -fingers}

test structures-1.10 {a missing needed option is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -run_length 20
} -returnCodes error -result {define_structure: structure 1 of family serpentine needs -runs}

test structures-1.11 {a plane under Metal1 is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family plate -layer Metal1 -tiles 1 -tile 25 -under plane
} -returnCodes error -match glob -result {define_structure: structure 1: Metal1 has no metal layer below it*}

test structures-1.12 {coupled lines at 3 times the spacing are refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family coupled -layer Metal2 -spacing_factor 3 -runs 2 -run_length 20
} -returnCodes error -result {define_structure: structure 1: coupled lines are spaced 1, 2 or 4 times the minimum}

test structures-1.13 {coupled lines at 2 and 4 times the spacing are accepted} -setup ::broscil::structure::clear -body {
    list [::broscil::define_structure 1 -family coupled -layer Metal2 -spacing_factor 2 -runs 2 -run_length 20] \
        [::broscil::define_structure 2 -family coupled -layer Metal2 -spacing_factor 4 -runs 2 -run_length 20]
} -result {s01 s02}

test structures-1.14 {a number defined twice is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family plate -layer Metal2 -tiles 1 -tile 20 -under substrate
    ::broscil::define_structure 1 -family plate -layer Metal2 -tiles 2 -tile 20 -under substrate
} -returnCodes error -result {define_structure: structure 1 is defined twice}

test structures-1.24 {two pin pads closer than 0.3 um are refused} -setup ::broscil::structure::clear -body {
    # Metal2 coupled lines at 0.21 um: runs 0.82 apart, pads 0.7 high, 0.12 um between them
    ::broscil::define_structure 1 -family coupled -layer Metal2 -spacing_factor 1 -runs 2 -run_length 20
} -returnCodes error -match glob -result {*pads of structure 1 lie closer than 0.3 um*}

test structures-1.25 {pads 0.54 um apart are accepted} -setup ::broscil::structure::clear -body {
    # At 0.42 um the runs lie 1.24 apart and the pads 0.54
    ::broscil::define_structure 1 -family coupled -layer Metal2 -spacing_factor 2 -runs 2 -run_length 20
} -result s01

test structures-1.15 {the same number written 01 is refused} -setup ::broscil::structure::clear -body {
    # Both would be named s01, so a leading zero is refused outright
    ::broscil::define_structure 1 -family plate -layer Metal2 -tiles 1 -tile 20 -under substrate
    ::broscil::define_structure 01 -family plate -layer Metal2 -tiles 2 -tile 20 -under substrate
} -returnCodes error -match glob -result {*without leading zeros*}

test structures-1.16 {a garbled run length is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20um
} -returnCodes error -result {define_structure: -run_length must be a positive number, not '20um'}

test structures-1.17 {an unknown layer is refused} -setup ::broscil::structure::clear -body {
    ::broscil::define_structure 1 -family serpentine -layer Metal4 -width_factor 1 -runs 3 -run_length 20
} -returnCodes error -result {define_structure: structure 1 has layer 'Metal4'; use Metal1, Metal2 or Metal3}

# Size comb planes by their height
# A 20-finger Metal2 comb's plane is 50 um long and finger_length + 0.2 + 2 * 2 um tall.
test structures-1.18 {a comb plane of 30.2 um fails the slit rule} -setup ::broscil::structure::clear -body {
    # 26 + 0.2 + 4 = 30.2 > 29
    ::broscil::define_structure 1 -family comb -layer Metal2 -fingers 20 -finger_length 26 -under plane
} -returnCodes error -match glob -result {define_structure: the plane of structure 1 is 30.2* um wide; the slit rule allows 29*}

test structures-1.19 {a comb plane just past 29 um fails the slit rule} -setup ::broscil::structure::clear -body {
    # 24.805 + 0.2 + 4 = 29.005
    ::broscil::define_structure 1 -family comb -layer Metal2 -fingers 20 -finger_length 24.805 -under plane
} -returnCodes error -match glob -result {*the slit rule allows 29*}

test structures-1.20 {a comb plane just inside 29 um is accepted} -setup ::broscil::structure::clear -body {
    # 24.795 + 0.2 + 4 = 28.995
    ::broscil::define_structure 1 -family comb -layer Metal2 -fingers 20 -finger_length 24.795 -under plane
} -result s01

test structures-1.21 {a comb plane of exactly 29 um is accepted} -setup ::broscil::structure::clear -body {
    # 24.8 + 0.2 + 4 = 29.0, which the rule allows, as it does a plate's 25 + 4
    ::broscil::define_structure 1 -family comb -layer Metal2 -fingers 20 -finger_length 24.8 -under plane
} -result s01

test structures-1.22 {a plate plane just past 29 um fails the slit rule} -setup ::broscil::structure::clear -body {
    # 25.01 + 4 = 29.01
    ::broscil::define_structure 1 -family plate -layer Metal2 -tiles 1 -tile 25.01 -under plane
} -returnCodes error -match glob -result {*the slit rule allows 29*}

test structures-1.23 {a plate tile past the kit's 30 um slit rule is refused} -setup ::broscil::structure::clear -body {
    # Slt.c allows 30 um of metal without slits; the plate comment promises no wider metal
    ::broscil::define_structure 1 -family plate -layer Metal2 -tiles 1 -tile 30.01 -under substrate
} -returnCodes error -match glob -result {*slit rule*}

test structures-1.24 {the shuttle table holds 28 structures} -body {
    load_shuttle
    llength [::broscil::structure::all]
} -result 28

test structures-1.25 {an undefined structure is not found} -body {
    ::broscil::structure::get 99
} -returnCodes error -result {no structure 99 is defined}

puts "structures.test: regressors"
::broscil::structure::clear

# Read the stack heights from the kit's ITF
# From the base: Trench 0.4, fox 0.4, nitride 0.04, dummyOx 0.64 put Metal1 at 1.48 to 1.90;
# ox1 0.92 puts Metal2 at 2.40 to 2.89; ox2 1.03 puts Metal3 at 3.43.
test regressors-1.1 {the ITF heights used below} -body {
    set stack [::broscil::kit_stack]
    lmap {layer key} {Metal1 top Metal2 bottom Metal2 top Metal2 thickness Metal3 bottom} {
        format %.3f [dict get [::broscil::itf::conductor $stack $layer] $key]
    }
} -result {1.900 2.400 2.890 0.490 3.430}

::broscil::define_structure 1 -family plate -layer Metal2 -tiles 1 -tile 25 -under plane -lead 5
::broscil::define_structure 2 -family plate -layer Metal3 -tiles 2 -tile 10 -under plane -lead 5
::broscil::define_structure 3 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20
::broscil::define_structure 4 -family coupled -layer Metal2 -spacing_factor 2 -runs 2 -run_length 20

# Structure 1: a 25 um Metal2 tile at x 0 to 25, leads 0.2 wide at x -5 to 0 and 25 to 30
# Plane on Metal1 grown 2 um: x and y -2 to 27.
#   squares_Metal2 = 25/25 + 2 * 5/0.2 = 51
#   covered = 625 + 2 leads * 2 * 0.2 = 625.8 um2 of 627 drawn
#   layer_below = 625.8 / (2.40 - 1.90) = 1251.6
#   substrate = (627 - 625.8) / 2.40 = 0.5
test regressors-1.2 {Metal2 plate squares} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 1]] squares_Metal2
} -match near -result {51.0 1e-9}

test regressors-1.3 {Metal2 plate area over the Metal1 plane} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 1]] layer_below
} -match near -result {1251.6 1e-9}

test regressors-1.4 {Metal2 plate leads beyond the plane over the substrate} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 1]] substrate
} -match near -result {0.5 1e-9}

test regressors-1.5 {Metal2 plate has no other term} -body {
    set values [::broscil::structure::regressors [::broscil::structure::get 1]]
    lmap term {squares_Metal1 squares_Metal3 same_layer} {dict get $values $term}
} -result {0.0 0.0 0.0}

# Structure 2: Metal3 tiles at x 0 to 10 and 12 to 22, a 2 um strap, 5 um leads, all 0.2 wide
# Plane on Metal2: x -2 to 24, y -2 to 12.
#   squares_Metal3 = 2 * 10/10 + 2/0.2 + 2 * 5/0.2 = 62
#   covered = 200 + 0.4 strap + 2 leads * 0.4 = 201.2 um2 of 202.4 drawn
#   layer_below = 201.2 / (3.43 - 2.89) = 372.5926
#   substrate = 1.2 / 3.43 = 0.349854
test regressors-1.6 {Metal3 plate squares} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 2]] squares_Metal3
} -match near -result {62.0 1e-9}

test regressors-1.7 {Metal3 plate area over the Metal2 plane} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 2]] layer_below
} -match near -result [list [expr {201.2 / 0.54}] 1e-9]

test regressors-1.8 {Metal3 plate leads beyond the plane over the substrate} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 2]] substrate
} -match near -result [list [expr {1.2 / 3.43}] 1e-9]

# Structure 3: Metal2 serpentine, 0.2 wide, 3 runs of 20 um at a 2.2 um pitch, 5 um leads
# Centre line: run 0 from x -5 to 20 (25), turn 2.2, run 1 (20), turn 2.2, run 2 from 0 to 25 (25).
#   squares_Metal2 = 74.4 / 0.2 = 372
#   drawn: runs 25.1, 20.2 and 25.1 long, turns 2.0, all 0.2 wide: 74.4 * 0.2 = 14.88 um2
#   substrate = 14.88 / 2.40 = 6.2
test regressors-1.9 {serpentine squares by centre line over width} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 3]] squares_Metal2
} -match near -result {372.0 1e-9}

test regressors-1.10 {serpentine area over the substrate} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 3]] substrate
} -match near -result {6.2 1e-9}

test regressors-1.11 {serpentine has no same-layer or plane term} -body {
    set values [::broscil::structure::regressors [::broscil::structure::get 3]]
    lmap term {same_layer layer_below} {dict get $values $term}
} -result {0.0 0.0}

# Structure 4: Metal2 coupled lines, 0.2 wide, 0.42 apart, 2 runs at a 1.24 pitch, 5 um leads
# (at 0.21 apart the two pin pads would lie 0.12 um apart and define_structure refuses it)
# Signal: run 0 x -5 to 20.1 at y -0.1 to 0.1, turn x 19.9 to 20.1 from 0.1 to 1.14, run 1
# x -5 to 20.1 at y 1.14 to 1.34 (both leads on the left).
#   squares_Metal2 = (25 + 1.24 + 25) / 0.2 = 256.2
#   substrate = (2 * 25.1 * 0.2 + 0.2 * 1.04) / 2.40 = 10.248 / 2.40 = 4.27
# Ground: a gap line y 0.52 to 0.72, x -0.52 to 19.48, on a left bar x -0.72 to -0.52; outer
# lines y -0.72 to -0.52 and 1.76 to 1.96, x -0.1 to 20.52, on a right bar x 20.52 to 20.72.
# Facing length over gap, within 5 * 0.21 = 1.05 um; every counted gap is 0.42:
#   runs to the gap line              2 * 20     = 40
#   runs to their outer line          2 * 20.2   = 40.4
#   runs to the left and right bars   4 * 0.2    = 0.8
#   turn to the right bar             1.04
#   turn to the gap line's end        0.2
#   sum 82.44 / 0.42 = 196.2857; same_layer = 196.2857 * 0.49 thickness = 96.18
# Shielded, so not counted: the turn to the outer lines past the runs' ends (gap 0.62); each
# run's far outer line lies 1.66 away, past the reach.
test regressors-1.12 {coupled line squares} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 4]] squares_Metal2
} -match near -result {256.2 1e-9}

test regressors-1.13 {coupled line facing ground edges} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 4]] same_layer
} -match near -result [list [expr {0.49 * 82.44 / 0.42}] 1e-9]

test regressors-1.14 {coupled line area over the substrate} -body {
    dict get [::broscil::structure::regressors [::broscil::structure::get 4]] substrate
} -match near -result {4.27 1e-9}

test regressors-1.16 {via arrays in series: none on Metal1, two on Metal2, four on Metal3} -body {
    # One 2 by 2 array a level at each pin: Metal2 has Via1 at both ends, Metal3 Via1 and Via2
    lmap number {3 4 2} {dict get [::broscil::structure::regressors [::broscil::structure::get $number]] via_levels}
} -result {2.0 2.0 4.0}

test regressors-1.15 {the reference has every term zero} -body {
    ::broscil::structure::clear
    ::broscil::define_structure 0 -family none
    dict values [::broscil::structure::regressors [::broscil::structure::get 0]]
} -result {0.0 0.0 0.0 0.0 0.0 0.0 0.0}

puts "structures.test: check_rank"
::broscil::structure::clear

# Build rows on Hadamard columns
# The odd columns a, b, c and the intercept are orthogonal, each of length 2, so the scaled
# matrix is orthonormal with condition number 1.
set base_rows {
    {1 {a 1 b 1 c 1}}
    {3 {a -1 b 1 c -1}}
    {5 {a 1 b -1 c -1}}
    {7 {a -1 b -1 c 1}}
    {2 {a 1 b 1 c 1}}
    {4 {a 2 b 1 c 3}}
}

# Replace one row's values, or drop the row when the values are empty
proc replace_row {rows number values} {
    set result {}
    foreach row $rows {
        if {[lindex $row 0] != $number} {
            lappend result $row
        } elseif {$values ne ""} {
            lappend result [list $number $values]
        }
    }
    return $result
}

# Build odd rows where c leans off a by a small angle
# c = a + epsilon * d, with d the fourth Hadamard column; the angle's tangent is epsilon, so
# the residual of c is epsilon / sqrt(1 + epsilon^2) and the condition number cot(angle / 2),
# (sqrt(1 + epsilon^2) + 1) / epsilon.
proc leaning_rows {epsilon} {
    set rows {}
    foreach number {1 3 5 7} a {1 -1 1 -1} b {1 1 -1 -1} d {1 -1 -1 1} {
        lappend rows [list $number [list a $a b $b c [expr {$a + $epsilon * $d}]]]
    }
    return [concat $rows {{2 {a 1 b 1 c 1}} {4 {a 2 b 1 c 3}}}]
}

test rank-1.1 {the shuttle table passes, resistance on its lines and capacitance on all} -body {
    # Lines are the 6 serpentines and 9 coupled lines, numbers 1 to 15: 8 odd and 7 even;
    # every structure counts for capacitance: 14 odd and 13 even. Each matrix has three
    # terms and the intercept.
    load_shuttle
    set rank [::broscil::check_rank]
    lmap part {resistance capacitance} {
        set figures [dict get $rank $part]
        list [dict get $figures odd] [dict get $figures even] [dict get $figures terms] [expr {[dict get $figures condition] <= 1e6}]
    }
} -result {{8 7 4 1} {14 13 4 1}}

test rank-1.14 {a comb's fingers count for capacitance, not for squares} -body {
    # Structure 16: 60 fingers on a 1.96 um pitch make a 117.6 um spine; with two 5 um leads
    # the path is 127.6 um of 0.16 um Metal1, 797.5 squares. The 60 fingers of 24 um would
    # add 9000 squares if they were counted.
    load_shuttle
    dict get [::broscil::structure::regressors [::broscil::structure::get 16]] squares_Metal1
} -match near -result {797.5 1e-9}

test rank-1.15 {the shuttle's resistance terms fail when an even Metal3 line is taken away} -body {
    # Only structures 6 and 14 carry squares_Metal3 among the even lines; without 14 one is left
    load_shuttle
    set rows {}
    foreach entry [::broscil::structure::all] {
        set number [dict get $entry number]
        if {[dict get $entry family] in {serpentine coupled} && $number != 14} {
            lappend rows [list $number [::broscil::structure::regressors $entry]]
        }
    }
    ::broscil::check_rank $rows -terms {squares_Metal1 squares_Metal2 squares_Metal3}
} -returnCodes error -result {check_rank: term squares_Metal3 is nonzero in 1 even structures; it needs 2}

test rank-1.2 {orthogonal rows pass with condition number 1} -body {
    set rank [::broscil::check_rank $base_rows -terms {a b c}]
    list [dict get $rank odd] [dict get $rank even] [dict get $rank terms] [format %.9f [dict get $rank condition]]
} -result {4 2 4 1.000000000}

test rank-1.3 {a term nonzero in one odd structure fails} -body {
    set rows [replace_row $base_rows 3 {a 0 b 1 c -1}]
    set rows [replace_row $rows 5 {a 0 b -1 c -1}]
    set rows [replace_row $rows 7 {a 0 b -1 c 1}]
    ::broscil::check_rank $rows -terms {a b c}
} -returnCodes error -result {check_rank: term a is nonzero in 1 odd structures; it needs 2}

test rank-1.4 {a term nonzero in two odd structures passes} -body {
    # a = (1, -1, 0, 0), half the sum of the base a and c, keeps the rank
    set rows [replace_row $base_rows 5 {a 0 b -1 c -1}]
    set rows [replace_row $rows 7 {a 0 b -1 c 1}]
    dict get [::broscil::check_rank $rows -terms {a b c}] odd
} -result 4

test rank-1.5 {a term nonzero in one even structure fails} -body {
    ::broscil::check_rank [replace_row $base_rows 4 {a 2 b 0 c 3}] -terms {a b c}
} -returnCodes error -result {check_rank: term b is nonzero in 1 even structures; it needs 2}

test rank-1.6 {a term nonzero in two even structures passes} -body {
    dict get [::broscil::check_rank $base_rows -terms {a b c}] even
} -result 2

# Build rows where c is twice a in every odd row
set double_rows {
    {1 {a 1 b 1 c 2}}
    {3 {a -1 b 1 c -2}}
    {5 {a 1 b -1 c 2}}
    {7 {a -1 b -1 c -2}}
    {2 {a 1 b 1 c 1}}
    {4 {a 2 b 1 c 3}}
}

test rank-1.7 {a term twice an earlier term is named as dependent} -body {
    ::broscil::check_rank $double_rows -terms {a b c}
} -returnCodes error -result {check_rank: the odd design matrix is rank deficient: term c depends on the terms before it}

test rank-1.8 {with the order reversed the later term is named} -body {
    ::broscil::check_rank $double_rows -terms {c b a}
} -returnCodes error -result {check_rank: the odd design matrix is rank deficient: term a depends on the terms before it}

test rank-1.9 {a row missing a term fails} -body {
    ::broscil::check_rank [replace_row $base_rows 5 {a 1 b -1}] -terms {a b c}
} -returnCodes error -result {check_rank: structure 5 has no number for term c}

test rank-1.10 {a garbled value fails} -body {
    ::broscil::check_rank [replace_row $base_rows 3 {a -1 b 1 c 1,0}] -terms {a b c}
} -returnCodes error -result {check_rank: structure 3 has no number for term c}

test rank-1.11 {three odd rows for four coefficients fail} -body {
    ::broscil::check_rank [replace_row $base_rows 7 {}] -terms {a b c}
} -returnCodes error -result {check_rank: 3 odd structures cannot fix 4 coefficients}

test rank-1.12 {a condition number just past 1e6 fails} -body {
    # epsilon 1.98e-6: the residual 1.98e-6 clears the rank test; (sqrt(1 + epsilon^2) + 1) / epsilon = 1.0101e6
    ::broscil::check_rank [leaning_rows 1.98e-6] -terms {a b c}
} -returnCodes error -result {check_rank: the odd design matrix has condition number 1.01e+06, above 1e6}

test rank-1.13 {a condition number just inside 1e6 passes} -body {
    # epsilon 2.02e-6: (sqrt(1 + epsilon^2) + 1) / epsilon = 990099.0
    dict get [::broscil::check_rank [leaning_rows 2.02e-6] -terms {a b c}] condition
} -match near -result [list [expr {(sqrt(1 + 2.02e-6 ** 2) + 1) / 2.02e-6}] 1e-6]

puts "structures.test: check_sizing"
::broscil::structure::clear
::broscil::define_structure 1 -family serpentine -layer Metal2 -width_factor 1 -runs 3 -run_length 20
::broscil::define_structure 2 -family coupled -layer Metal2 -spacing_factor 1 -runs 3 -run_length 20
::broscil::define_structure 3 -family plate -layer Metal2 -tiles 1 -tile 25 -under substrate

# Build extraction results from name, ohms and femtofarads
proc results {triples} {
    set results [dict create]
    foreach {name ohms femtofarads} $triples {
        dict set results $name [dict create sections 10 resistance $ohms capacitance $femtofarads elmore 0.0]
    }
    return $results
}

# The driver is 1000 ohm throughout, so a ratio is the resistance in thousandths
test sizing-1.1 {a spread set passes, the plate's 0.0005 aside} -body {
    ::broscil::check_sizing [results {s01 40 1000 s02 600 1000 s03 0.5 1000}] 1000.0
} -result {0.04 0.6}

test sizing-1.2 {a ratio just under 0.02 fails} -body {
    ::broscil::check_sizing [results {s01 19.9 1000 s02 600 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: s01 has a resistance ratio of 0.0199}

test sizing-1.3 {a ratio just over 0.02 passes} -body {
    ::broscil::check_sizing [results {s01 20.1 1000 s02 600 1000 s03 0.5 1000}] 1000.0
} -result {0.0201 0.6}

test sizing-1.4 {a ratio just over 1 fails} -body {
    ::broscil::check_sizing [results {s01 40 1000 s02 1000.1 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: s02 has a resistance ratio of 1.0001}

test sizing-1.5 {a ratio just under 1 passes} -body {
    ::broscil::check_sizing [results {s01 40 1000 s02 999.9 1000 s03 0.5 1000}] 1000.0
} -result {0.04 0.9999}

test sizing-1.6 {a wire just over 1.5 pF fails} -body {
    ::broscil::check_sizing [results {s01 40 1500.1 s02 600 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: s01 holds 1500.1 fF}

test sizing-1.7 {a wire just under 1.5 pF passes} -body {
    ::broscil::check_sizing [results {s01 40 1499.9 s02 600 1000 s03 0.5 1000}] 1000.0
} -result {0.04 0.6}

test sizing-1.8 {a plate just over 1.5 pF fails too} -body {
    ::broscil::check_sizing [results {s01 40 1000 s02 600 1000 s03 0.5 1500.1}] 1000.0
} -returnCodes error -result {check_sizing: s03 holds 1500.1 fF}

test sizing-1.9 {a lowest ratio just above 0.05 fails} -body {
    ::broscil::check_sizing [results {s01 50.1 1000 s02 600 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: the lowest resistance ratio is 0.0501, above 0.05}

test sizing-1.10 {a lowest ratio just below 0.05 passes} -body {
    ::broscil::check_sizing [results {s01 49.9 1000 s02 600 1000 s03 0.5 1000}] 1000.0
} -result {0.0499 0.6}

test sizing-1.11 {a highest ratio just below 0.5 fails} -body {
    ::broscil::check_sizing [results {s01 40 1000 s02 499.9 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: the highest resistance ratio is 0.4999, below 0.5}

test sizing-1.12 {a highest ratio just above 0.5 passes} -body {
    ::broscil::check_sizing [results {s01 40 1000 s02 500.1 1000 s03 0.5 1000}] 1000.0
} -result {0.04 0.5001}

test sizing-1.13 {low and high swapped between structures pass} -body {
    ::broscil::check_sizing [results {s01 600 1000 s02 40 1000 s03 0.5 1000}] 1000.0
} -result {0.04 0.6}

test sizing-1.14 {swapped, a lowest ratio above 0.05 fails} -body {
    ::broscil::check_sizing [results {s01 600 1000 s02 50.1 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: the lowest resistance ratio is 0.0501, above 0.05}

test sizing-1.15 {swapped, a highest ratio below 0.5 fails} -body {
    ::broscil::check_sizing [results {s01 499.9 1000 s02 40 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: the highest resistance ratio is 0.4999, below 0.5}

test sizing-1.16 {a missing result fails} -body {
    ::broscil::check_sizing [results {s01 40 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -result {check_sizing: no extraction result for s02}

test sizing-1.17 {a garbled resistance fails} -body {
    # Tcl's own message: the figure is not checked before use
    ::broscil::check_sizing [results {s01 n/a 1000 s02 600 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -match glob -result {*}

test sizing-1.18 {an empty capacitance fails} -body {
    # A non-number compared with 1500 compares as a string, and "" sorts first
    ::broscil::check_sizing [results {s01 40 {} s02 600 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -match glob -result {*}

test sizing-1.19 {a capacitance with its unit fails} -body {
    # 1.6e3fF is 1600 fF, over the limit, but sorts as a string below "1500.0"
    ::broscil::check_sizing [results {s01 40 1.6e3fF s02 600 1000 s03 0.5 1000}] 1000.0
} -returnCodes error -match glob -result {*}

puts "structures.test: driver_resistance"
::broscil::structure::clear

# Work out sg13g2_inv_1's drive from the committed Liberty's tables
# First slew row, last two loads: the slope of cell_rise and of cell_fall over the last
# load interval, their mean over ln 2. The values are read with the tested reader.
set library [::broscil::libread::read $liberty]
foreach edge {rise fall} {
    set table [::broscil::libread::table $library sg13g2_inv_1 Y A cell_$edge]
    set loads [lrange [dict get $table index_2] end-1 end]
    set delays [lrange [lindex [dict get $table rows] 0] end-1 end]
    set slope($edge) [expr {([lindex $delays 1] - [lindex $delays 0]) / ([lindex $loads 1] - [lindex $loads 0])}]
    puts "structures.test: cell_$edge at loads $loads pF is $delays ns, [format %.6g $slope($edge)] kohm"
}
set drive [expr {1000.0 * ($slope(rise) + $slope(fall)) / log(2.0) / 2.0}]

test driver-1.1 {inverter drive from the last load interval} -body {
    ::broscil::driver_resistance $liberty sg13g2_inv_1 Y A
} -match near -result [list $drive 1e-6]

test driver-1.2 {a missing Liberty fails} -body {
    ::broscil::driver_resistance [file join $test_root liberty missing.lib] sg13g2_inv_1 Y A
} -returnCodes error -match glob -result {read_liberty: cannot read *missing.lib}

test driver-1.3 {a cell absent from the Liberty fails} -body {
    ::broscil::driver_resistance $liberty sg13g2_buf_1 X A
} -returnCodes error -result {read_liberty: the library has 0 cells named sg13g2_buf_1}

cleanupTests
