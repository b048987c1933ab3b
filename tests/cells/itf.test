# ITF stack reading

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

# Find the kit's ITF
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_itf [file join $pdk_root ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]
set scratch [file join $test_root build tests readers itf]
file delete -force $scratch

# Write one ITF case into the scratch folder
proc itf_case {name text} {
    return [::broscil::write_text [file join $::scratch $name.itf] $text]
}

# Match a failure by its phrase and the line it names
# The expected value is the phrase and a list of lines, any of which may be named.
proc names_line {expected actual} {
    lassign $expected phrase lines
    if {![string match *$phrase* $actual]} {
        return 0
    }
    foreach line $lines {
        if {[regexp "line $line\\M" $actual]} {
            return 1
        }
    }
    return 0
}
customMatch names_line names_line

puts "itf.test: the kit's stack from $kit_itf"
set stack [::broscil::itf::read $kit_itf]

test itf-1.1 {the kit's conductors are all read} -body {
    lsort [dict keys [dict get $stack conductors]]
} -result {Activ GatPoly Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

test itf-1.2 {Metal1 stands on dummyOx} -body {
    # bottom: Trench 0.4 + fox 0.4 + nitride 0.04 + dummyOx 0.64 = 1.48 um
    # top: 1.48 + THICKNESS 0.420 = 1.90 um; WMIN 0.16, SMIN 0.18, RPSQ 0.110
    set metal [::broscil::itf::conductor $stack Metal1]
    lmap key {bottom top thickness width spacing sheet} {format %.6g [dict get $metal $key]}
} -result {1.48 1.9 0.42 0.16 0.18 0.11}

test itf-1.3 {Metal2 stands on ox1} -body {
    # bottom: 1.48 + ox1 0.920 = 2.40 um; top: 2.40 + 0.490 = 2.89 um
    # WMIN 0.2, SMIN 0.21, RPSQ 0.088
    set metal [::broscil::itf::conductor $stack Metal2]
    lmap key {bottom top thickness width spacing sheet} {format %.6g [dict get $metal $key]}
} -result {2.4 2.89 0.49 0.2 0.21 0.088}

test itf-1.4 {Metal3 stands on ox2} -body {
    # bottom: 2.40 + ox2 1.03 = 3.43 um; top: 3.43 + 0.490 = 3.92 um
    # WMIN 0.2, SMIN 0.21, RPSQ 0.088
    set metal [::broscil::itf::conductor $stack Metal3]
    lmap key {bottom top thickness width spacing sheet} {format %.6g [dict get $metal $key]}
} -result {3.43 3.92 0.49 0.2 0.21 0.088}

test itf-1.5 {an unknown conductor fails} -body {
    ::broscil::itf::conductor $stack Metal9
} -returnCodes error -match glob -result {the ITF *sg13g2_typ.itf has no conductor Metal9}

puts "itf.test: plate capacitance"

test itf-2.1 {Metal1's top to Metal2's bottom through ox1} -body {
    # the gap is 2.40 - 1.90 = 0.50 um of ox1 (ER 4.1)
    # 8.8541878128e-3 * 4.1 / 0.50 = 0.0726043 fF/um^2
    ::broscil::itf::plate $stack 1.90 2.40
} -match near -result {0.0726043 1e-5}

test itf-2.2 {a span through fox, nitride and dummyOx in series} -body {
    # 0.4 to 1.48 um: fox 0.4/3.95 = 0.101266, nitride 0.04/6.5 = 0.006154,
    # dummyOx 0.64/4.1 = 0.156098; sum 0.263517 um
    # 8.8541878128e-3 / 0.263517 = 0.0336000 fF/um^2
    ::broscil::itf::plate $stack 0.4 1.48
} -match near -result {0.0336000 1e-5}

test itf-2.3 {a span of no height fails} -body {
    ::broscil::itf::plate $stack 1.90 1.90
} -returnCodes error -match glob -result {no dielectric lies between 1.90 and 1.90 um in *sg13g2_typ.itf}

puts "itf.test: garbled and missing files"

test itf-3.1 {a missing file fails} -body {
    ::broscil::itf::read [file join $scratch no_such.itf]
} -returnCodes error -match glob -result {read_itf: cannot read the ITF *no_such.itf}

test itf-3.2 {comments and blank lines are skipped} -body {
    # base 0 to 1.0 um, so M1 stands at 1.0 um; mid 1.0 to 2.0 um, so M2 stands at 2.0 um
    set path [itf_case comments "\$ two metals\nTECHNOLOGY = test\n\n  \$ an indented comment\nDIELECTRIC top {THICKNESS=2.0 ER=2.0}\nCONDUCTOR M2 {THICKNESS=0.5 WMIN=0.2 SMIN=0.3 RPSQ=0.1}\n\nDIELECTRIC mid {THICKNESS=1.0 ER=4.0}\nCONDUCTOR M1 {THICKNESS=0.3 WMIN=0.1 SMIN=0.1 RPSQ=0.2}\n\$\nDIELECTRIC base {THICKNESS=1.0 ER=4.0}\nVIA V1 {FROM=M1 TO=M2 AREA=0.01 RPV=5}\n"]
    set small [::broscil::itf::read $path]
    list [dict get $small conductors M1 bottom] [dict get $small conductors M2 bottom] [dict keys [dict get $small vias]]
} -result {1.0 2.0 V1}

test itf-3.3 {a line in no known form fails} -body {
    ::broscil::itf::read [itf_case unparsed "\$ comment\n\nDIELECTRIC ox1 THICKNESS=0.92 ER=4.1\n"]
} -returnCodes error -match names_line -result {{cannot be read: DIELECTRIC ox1} 3}

test itf-3.4 {a field without '=' fails} -body {
    ::broscil::itf::read [itf_case no_equals "\$ comment\nDIELECTRIC top {THICKNESS=1.0 ER=4.1}\nDIELECTRIC ox1 {THICKNESS 0.92 ER=4.1}\n"]
} -returnCodes error -match names_line -result {{garbled field 'THICKNESS'} 3}

test itf-3.5 {a conductor without RPSQ fails} -body {
    ::broscil::itf::read [itf_case no_sheet "\$ comment\n\nCONDUCTOR M1 {THICKNESS=0.42 WMIN=0.16 SMIN=0.18}\nDIELECTRIC ox1 {THICKNESS=0.92 ER=4.1}\n"]
} -returnCodes error -match names_line -result {{CONDUCTOR M1 lacks RPSQ} 3}

test itf-3.6 {a negative thickness fails} -body {
    ::broscil::itf::read [itf_case negative "\$ comment\nCONDUCTOR M1 {THICKNESS=-1 WMIN=0.16 SMIN=0.18 RPSQ=0.11}\n"]
} -returnCodes error -match names_line -result {{has THICKNESS '-1', not a positive number} 2}

test itf-3.7 {a word for a thickness fails} -body {
    ::broscil::itf::read [itf_case word "\n\n\nDIELECTRIC ox1 {THICKNESS=abc ER=4.1}\n"]
} -returnCodes error -match names_line -result {{has THICKNESS 'abc', not a positive number} 4}

test itf-3.8 {a via naming an unknown conductor fails on its line} -body {
    ::broscil::itf::read [itf_case unknown_via "DIELECTRIC top {THICKNESS=2.0 ER=4.1}\nCONDUCTOR M2 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\nDIELECTRIC base {THICKNESS=1.0 ER=4.1}\n\nVIA V1 {FROM=M1 TO=M2 AREA=0.01 RPV=5}\n"]
} -returnCodes error -match names_line -result {{via V1 names an unknown conductor M1} 5}

test itf-3.9 {a conductor listed twice fails on its line} -body {
    # either listing, line 2 or line 4, names the place
    ::broscil::itf::read [itf_case twice "DIELECTRIC top {THICKNESS=2.0 ER=4.1}\nCONDUCTOR M1 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\nDIELECTRIC mid {THICKNESS=1.0 ER=4.1}\nCONDUCTOR M1 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\nDIELECTRIC base {THICKNESS=1.0 ER=4.1}\n"]
} -returnCodes error -match names_line -result {{conductor M1 twice} {2 4}}

test itf-3.10 {an empty file fails} -body {
    ::broscil::itf::read [itf_case empty ""]
} -returnCodes error -match glob -result {read_itf: *empty.itf holds no layer}

test itf-3.11 {a file of comments only fails} -body {
    ::broscil::itf::read [itf_case only_comments "\$ nothing\n\n\$ here\n"]
} -returnCodes error -match glob -result {read_itf: *only_comments.itf holds no layer}

cleanupTests
