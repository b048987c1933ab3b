# Ring table: its checks against the Liberty and CI's sample

namespace eval ::broscil {
    namespace export check_ring_tables write_ring_table
}

namespace eval ::broscil::rings {}

# Check that every slew and load of a ring's stages lies inside its cell's tables
# Each stage's measured input slew, and its Ceff and total C, of each output edge against
# the indices of its arc's delay and transition tables (design review DR-2, RV-4); the
# enable NAND is a stage too. Returns one miss a value outside, as a dict.
proc ::broscil::check_ring_tables {rings library} {
    set misses {}
    set indices [dict create]
    foreach ring $rings {
        set cases [rings::stage_cases [rings::ring_case [dict get $ring cell]] [dict get $ring count]]
        set index 0
        foreach stage [dict get $ring stages] case $cases loads [dict get $ring estimate loads] {
            foreach edge {rise fall} {
                set values [list slew index_1 [dict get $stage input_slew $edge] \
                    ceff index_2 [expr {1e-3 * [dict get $loads $edge ceff]}] \
                    total index_2 [expr {1e-3 * [dict get $loads $edge total]}]]
                foreach table [list cell_$edge ${edge}_transition] {
                    set key [list [dict get $case cell] [dict get $case output] [dict get $case related] $table]
                    if {![dict exists $indices $key]} {
                        dict set indices $key [libread::table $library {*}$key]
                    }
                    foreach {what axis value} $values {
                        set index_values [dict get $indices $key $axis]
                        if {![table::inside $index_values $value]} {
                            lappend misses [dict create structure [dict get $ring structure] cell [dict get $ring cell] \
                                corner [dict get $ring corner] load [dict get $ring load] stage $index stage_cell [dict get $case cell] \
                                edge $edge table $table what $what value $value \
                                first [lindex $index_values 0] last [lindex $index_values end]]
                        }
                    }
                }
            }
            incr index
        }
    }
    return $misses
}

# Compare a ring's quiescent current with its cells' leakage
# With the enable low the NAND's output is high and each stage follows its function; the
# Liberty's leakage_power of each stage's state over VDD, summed, is a second computation
# of IQ. Returns the Liberty's figure in uA and the ring's error against it.
proc ::broscil::rings::leakage {ring library vdd} {
    set cases [stage_cases [ring_case [dict get $ring cell]] [dict get $ring count]]
    set states [dict get [quiet_states $cases] inputs]

    # Sum the states' leakage
    set total 0.0
    dict for {position pins} $states {
        set cell_name [dict get [lindex $cases $position] cell]
        set when [join [lmap input [dict get [::broscil::cell $cell_name] inputs] {
            expr {[dict get $pins $input] ? $input : "!$input"}
        }] &]
        set found {}
        foreach group [::broscil::libread::children [lindex [::broscil::libread::children $library cell $cell_name] 0] leakage_power] {
            set attributes [lindex $group 2]
            if {[dict exists $attributes when] && [string map {" " ""} [join [dict get $attributes when]]] eq $when} {
                lappend found [join [dict get $attributes value]]
            }
        }
        if {[llength $found] != 1 || ![::broscil::is_number [lindex $found 0]]} {
            ::broscil::fail "simulate_rings: the Liberty has [llength $found] leakage_power groups of $cell_name with the when \"$when\"" RINGS
        }
        set total [expr {$total + [lindex $found 0]}]
    }
    set unit [string tolower [join [dict get [lindex $library 2] leakage_power_unit]]]
    if {$unit ne "1pw"} {
        ::broscil::fail "simulate_rings: the Liberty's leakage_power_unit must be 1pW, not $unit" RINGS
    }
    set liberty [expr {1e-6 * $total / $vdd}]
    return [dict create liberty $liberty error [expr {([dict get $ring quiescent] - $liberty) / $liberty}]]
}

# Return the row of a ring or a prediction
# f in Hz, IA and IQ in A; die and replicate are 0 for the simulated shuttle.
proc ::broscil::rings::row {ring figures source} {
    return [list 0 0 [dict get $ring structure] [dict get $ring cell] [dict get $ring corner] [dict get $ring load] \
        [dict get $figures count] $source [format %.9g [expr {1e9 / [dict get $figures period]}]] \
        [format %.9g [expr {1e-6 * [dict get $figures active]}]] [format %.9g [expr {1e-6 * [dict get $figures quiescent]}]]]
}

# Write the ring table and its stage table
# rings.csv holds every simulated ring and its prediction to predicted_stages; stages.csv
# every stage of every simulated ring, times in s, charge in C a period, current in A.
proc ::broscil::write_ring_table {rings folder} {
    variable rings::predicted_stages
    file mkdir $folder
    set lines [list "die,replicate,structure,cell,corner,load,N,source,f,IA,IQ"]
    set stage_lines [list "die,replicate,structure,cell,corner,load,stage,stage_cell,delay_rise,delay_fall,cell_delay_rise,cell_delay_fall,input_slew_rise,input_slew_fall,near_slew_rise,near_slew_fall,far_slew_rise,far_slew_fall,charge,IQ"]
    foreach ring $rings {
        lappend lines [join [rings::row $ring $ring simulated] ,]
        if {[dict get $ring count] < $rings::predicted_stages} {
            lappend lines [join [rings::row $ring [predict_ring $ring $rings::predicted_stages] predicted] ,]
        }
        set index 0
        foreach stage [dict get $ring stages] {
            set values [list 0 0 [dict get $ring structure] [dict get $ring cell] [dict get $ring corner] [dict get $ring load] $index [dict get $stage cell]]
            foreach key {delay cell_delay input_slew near_slew far_slew} {
                foreach edge {rise fall} {
                    lappend values [format %.9g [expr {1e-9 * [dict get $stage $key $edge]}]]
                }
            }
            lappend values [format %.9g [expr {1e-15 * [dict get $stage charge]}]] [format %.9g [expr {1e-6 * [dict get $stage quiescent]}]]
            lappend stage_lines [join $values ,]
            incr index
        }
    }
    write_text [file join $folder rings.csv] [join $lines \n]\n
    write_text [file join $folder stages.csv] [join $stage_lines \n]\n
    say "write_ring_table: [llength $rings] rings in [file join $folder rings.csv], their stages in [file join $folder stages.csv]"
}

# Write the CI sample's figures
# One row a ring: structure, cell, corner, load, N, f (Hz), IA and IQ (A).
proc ::broscil::rings::write_sample {rings path command} {
    set lines [list "# Generated by `$command` (flows/rings.tcl), run [::broscil::run_stamp]; do not edit." \
        "# CI simulates these rings again and compares f, IA and IQ within 0.1 %." \
        "structure,cell,corner,load,N,f,IA,IQ"]
    foreach ring $rings {
        lappend lines [join [lreplace [lrange [row $ring $ring simulated] 2 end] 5 5] ,]
    }
    ::broscil::write_text $path [join $lines \n]\n
    ::broscil::say "rings: CI's sample in $path"
}

# Read the CI sample's figures
# A row that lacks a field, repeats a ring or holds no positive number fails.
proc ::broscil::rings::read_sample {path} {
    set text [::broscil::read_text $path]
    set rows [dict create]
    set header ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            if {$header ne {structure cell corner load N f IA IQ}} {
                ::broscil::fail "rings: $path line $number is not the header structure,cell,corner,load,N,f,IA,IQ" RINGS
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            ::broscil::fail "rings: $path line $number has [llength $fields] fields, not [llength $header]" RINGS
        }
        lassign $fields structure cell corner load count
        set key [list $structure $cell $corner $load $count]
        if {[dict exists $rows $key]} {
            ::broscil::fail "rings: $path line $number repeats the ring $key" RINGS
        }
        set figures [dict create]
        foreach name {f IA IQ} value [lrange $fields 5 end] {
            if {![::broscil::is_number $value] || $value <= 0} {
                ::broscil::fail "rings: $path line $number has $name '$value', not a positive number" RINGS
            }
            dict set figures $name $value
        }
        dict set rows $key $figures
    }
    if {$header eq "" || [dict size $rows] == 0} {
        ::broscil::fail "rings: $path holds no ring" RINGS
    }
    return $rows
}

# Compare rings with the committed sample
# Every committed ring must have been simulated, and f, IA and IQ must lie within the
# bound; returns one line a miss.
proc ::broscil::rings::compare_sample {rings committed bound} {
    set misses {}
    set seen [dict create]
    foreach ring $rings {
        lassign [lrange [row $ring $ring simulated] 2 end] structure cell corner load count source f active quiescent
        set key [list $structure $cell $corner $load $count]
        if {![dict exists $committed $key]} {
            continue
        }
        dict set seen $key 1
        foreach name {f IA IQ} value [list $f $active $quiescent] {
            set reference [dict get $committed $key $name]
            set error [expr {($value - $reference) / $reference}]
            if {abs($error) > $bound} {
                lappend misses "$key: $name [format %.9g $value] against the committed [format %.9g $reference], [format %+.4f [expr {100.0 * $error}]] %"
            }
        }
    }
    foreach key [dict keys $committed] {
        if {![dict exists $seen $key]} {
            lappend misses "$key: committed but not simulated"
        }
    }
    return $misses
}

# namespace ::broscil::rings
