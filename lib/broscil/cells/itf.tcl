# Interconnect stack from the kit's ITF

namespace eval ::broscil::itf {}

# Read an ITF stack
# Layers are listed top first. A dielectric's thickness stacks on the one below it; a
# conductor sits on the dielectric listed below it and is embedded in the one above, so the
# gap from Metal1's top to Metal2's bottom is ox1's thickness less Metal1's (0.92 - 0.42 um).
proc ::broscil::itf::read {path} {
    if {![file readable $path]} {
        ::broscil::fail "read_itf: cannot read the ITF $path" ITF
    }
    set layers {}
    set vias [dict create]
    set number 0
    foreach line [split [::broscil::read_text $path] \n] {
        incr number
        set text [string trim $line]

        # Skip comments and blank lines
        if {$text eq "" || [string index $text 0] eq "\$"} {
            continue
        }
        if {[regexp {^TECHNOLOGY\s*=\s*\S+$} $text]} {
            continue
        }

        # Read one layer or via
        if {![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^\}]*)\}$} $text -> kind name body]} {
            ::broscil::fail "read_itf: $path line $number cannot be read: $text" ITF
        }
        set fields [dict create]
        foreach word [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Z_]+)=(\S+)$} $word -> key value]} {
                ::broscil::fail "read_itf: $path line $number has a garbled field '$word'" ITF
            }
            dict set fields $key $value
        }
        set needed [dict get {DIELECTRIC {THICKNESS ER} CONDUCTOR {THICKNESS WMIN SMIN RPSQ} VIA {FROM TO AREA RPV}} $kind]
        foreach key $needed {
            if {![dict exists $fields $key]} {
                ::broscil::fail "read_itf: $path line $number: $kind $name lacks $key" ITF
            }
            if {$key ni {FROM TO} && (![::broscil::is_number [dict get $fields $key]] || [dict get $fields $key] <= 0)} {
                ::broscil::fail "read_itf: $path line $number: $kind $name has $key '[dict get $fields $key]', not a positive number" ITF
            }
        }
        if {$kind eq "VIA"} {
            dict set vias $name [dict create from [dict get $fields FROM] to [dict get $fields TO] \
                area [dict get $fields AREA] resistance [dict get $fields RPV] line $number]
        } else {
            lappend layers [list $kind $name $fields $number]
        }
    }
    if {[llength $layers] == 0} {
        ::broscil::fail "read_itf: $path holds no layer" ITF
    }

    # Stack the layers from the substrate up
    # A repeated dielectric name (the kit lists oxTopMetal2 twice) is a second layer.
    set height 0.0
    set dielectrics {}
    set conductors [dict create]
    foreach entry [lreverse $layers] {
        lassign $entry kind name fields number
        set thickness [dict get $fields THICKNESS]
        if {$kind eq "DIELECTRIC"} {
            lappend dielectrics [dict create name $name bottom $height top [expr {$height + $thickness}] \
                thickness $thickness permittivity [dict get $fields ER]]
            set height [expr {$height + $thickness}]
        } else {
            if {[dict exists $conductors $name]} {
                ::broscil::fail "read_itf: $path line $number lists conductor $name twice" ITF
            }
            dict set conductors $name [dict create line $number bottom $height top [expr {$height + $thickness}] \
                thickness $thickness width [dict get $fields WMIN] spacing [dict get $fields SMIN] \
                sheet [dict get $fields RPSQ]]
        }
    }
    dict for {name via} $vias {
        foreach end {from to} {
            if {![dict exists $conductors [dict get $via $end]]} {
                ::broscil::fail "read_itf: $path line [dict get $via line]: via $name names an unknown conductor [dict get $via $end]" ITF
            }
        }
    }
    return [dict create path $path conductors $conductors dielectrics $dielectrics vias $vias]
}

# Return one conductor
proc ::broscil::itf::conductor {stack name} {
    if {![dict exists $stack conductors $name]} {
        ::broscil::fail "the ITF [dict get $stack path] has no conductor $name" ITF
    }
    return [dict get $stack conductors $name]
}

# Return the area capacitance between two heights
# Series plates through every dielectric between them, in fF per square micrometre.
proc ::broscil::itf::plate {stack low high} {
    set epsilon0 8.8541878128e-3
    set sum 0.0
    foreach layer [dict get $stack dielectrics] {
        set bottom [expr {max($low, [dict get $layer bottom])}]
        set top [expr {min($high, [dict get $layer top])}]
        if {$top > $bottom} {
            set sum [expr {$sum + ($top - $bottom) / [dict get $layer permittivity]}]
        }
    }
    if {$sum <= 0} {
        ::broscil::fail "no dielectric lies between $low and $high um in [dict get $stack path]" ITF
    }
    return [expr {$epsilon0 / $sum}]
}

# namespace ::broscil::itf
