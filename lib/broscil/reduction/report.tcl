# Reduction checks and report

namespace eval ::broscil {
    namespace export check_reduction reduction_failures write_reduction_report
}

namespace eval ::broscil::reduce {}

# Reduce the shuttle and check the reduction
# Reduces each structure's net, writes its reduced SPEF and reads it in OpenSTA, and
# computes Ceff for the driver at the slew. On every net with a Ceff, OpenSTA's Ceff and
# wire delay on the reduced SPEF are compared with the full SPEF's, and each Ceff is
# played back in ngspice, with the step halved on the highest-resistance net. The
# playback runs again at a slow slew: the slower of the net's own load-pin transitions at
# the first slew, held inside the driver's slew index, as a ring stage on the structure
# sees. A net whose Ceff reads outside the driver's tables is recorded with the message.
proc ::broscil::check_reduction {args} {
    lassign [parse_args check_reduction $args {-spef -liberty -slew -driver} {}] options positional
    require_keys check_reduction $options {-spef -liberty -slew -driver}
    if {[llength $positional] != 1} {
        fail "check_reduction: give one run folder"
    }
    set folder [lindex $positional 0]
    set liberty [dict get $options -liberty]
    set slew [dict get $options -slew]
    lassign [dict get $options -driver] driver_cell related output
    set statistics [jobs::statistics]

    # Reduce each structure
    set rows {}
    file mkdir [file join $folder spef]
    foreach entry [structure::all] {
        set name [dict get $entry name]
        set full [file join [dict get $options -spef] $name.spef]
        set verilog [file join [dict get $options -spef] $name.v]
        foreach file [list $full $verilog] {
            if {![file readable $file]} {
                fail "check_reduction: cannot read $file; run flows/structures.tcl first"
            }
        }
        set outside ""
        if {[catch {reduce_nets -liberty $liberty -slew $slew -nets wire $full} result caught]} {
            if {[dict get $caught -errorcode] ne {BROSCIL TABLE}} {
                return -options $caught $result
            }
            set outside $result
            set result [reduce_nets -liberty $liberty -nets wire $full]
        }
        set result [dict get $result wire]
        set reduced [file join $folder spef $name.spef]
        write_reduced_spef -design $name -spef $full -reduced [dict create wire $result] $reduced
        spef::sta_check $liberty $verilog $reduced $name [file join $folder sta $name]
        lappend rows [dict create name $name number [dict get $entry number] family [dict get $entry family] \
            layer [expr {[dict exists $entry layer] ? [dict get $entry layer] : ""}] full $full verilog $verilog \
            reduced $reduced result $result outside $outside]
    }

    # Pick the highest-resistance net with a Ceff
    set chosen [reduce::highest $rows]
    if {$chosen eq ""} {
        fail "check_reduction: no structure has a Ceff inside the tables of $driver_cell"
    }
    set chosen [dict get $chosen name]

    # Compare OpenSTA on the reduced and the full SPEF
    set sta {}
    foreach row $rows {
        if {[dict get $row outside] ne ""} {
            continue
        }
        set name [dict get $row name]
        foreach entry [check_reduced_spef -liberty $liberty -verilog [dict get $row verilog] \
                -full [dict get $row full] -reduced [dict get $row reduced] -design $name \
                -driver u_drive/$output -related u_drive/$related -load u_load/A -slew $slew \
                -folder [file join $folder dcalc $name]] {
            lappend sta [dict merge $entry [dict create name $name number [dict get $row number]]]
        }
    }

    # Play every Ceff back at the first slew, then at the slow one
    set playback {}
    set table [reduce::driver [libread::read $liberty] $driver_cell $output $related rise]
    set slews [dict get $table delay index_1]
    foreach row $rows {
        if {[dict get $row outside] ne ""} {
            continue
        }
        set name [dict get $row name]
        set halve [expr {$name eq $chosen ? {-halve} : {}}]
        set first [check_playback -spef [dict get $row full] -net wire -reduced [dict get $row result] \
            -liberty $liberty -slew $slew -run [file join $folder jobs] -label "playback $name" {*}$halve]
        set slow [tcl::mathfunc::max {*}[lmap entry $first {dict get $entry load_transition}]]
        set slow [expr {min(max($slow, [lindex $slews 0]), [lindex $slews end])}]
        set slow [format %.6g $slow]
        set result [dict get [reduce_nets -liberty $liberty -slew $slow -nets wire [dict get $row full]] wire]
        set second [check_playback -spef [dict get $row full] -net wire -reduced $result \
            -liberty $liberty -slew $slow -run [file join $folder jobs] -label "playback $name at $slow ns" {*}$halve]
        foreach run {first slow} entries [list $first $second] {
            foreach entry $entries {
                lappend playback [dict merge $entry [dict create name $name number [dict get $row number] run $run]]
            }
        }
    }
    return [dict create rows $rows chosen $chosen sta $sta playback $playback slew $slew \
        driver [dict get $options -driver] liberty $liberty \
        runs [expr {[dict get [jobs::statistics] started] - [dict get $statistics started]}] \
        reused [expr {[dict get [jobs::statistics] reused] - [dict get $statistics reused]}]]
}

# Pick the row of highest resistance among those with a Ceff
# Ties keep the first row listed; returns an empty string when no row has a Ceff.
proc ::broscil::reduce::highest {rows} {
    set chosen ""
    foreach row $rows {
        if {[dict get $row outside] eq "" && ($chosen eq ""
                || [dict get $row result resistance] > [dict get $chosen result resistance])} {
            set chosen $row
        }
    }
    return $chosen
}

# Pick the playback entry nearest its bound
# The largest error over bound; ties keep the first entry listed.
proc ::broscil::reduce::worst {entries} {
    set worst ""
    foreach entry $entries {
        if {$worst eq "" || abs([dict get $entry error]) / [dict get $entry bound] > abs([dict get $worst error]) / [dict get $worst bound]} {
            set worst $entry
        }
    }
    return $worst
}

# Judge the reduction check
# Returns the failures: OpenSTA's Ceff or wire delay on a reduced SPEF off the full SPEF's
# by more than 1 %, a playback that misses its bound, and a halving that moves a delay by
# a tenth of it.
proc ::broscil::reduction_failures {check} {
    set failures {}
    foreach entry [dict get $check sta] {
        set name [dict get $entry name]
        if {![dict get $entry pass]} {
            lappend failures "OpenSTA's [dict get $entry edge] Ceff on $name's reduced SPEF, [format %.3f [dict get $entry reduced ceff]] fF, differs from the full SPEF's, [format %.3f [dict get $entry full ceff]] fF, by [format %+.2f [expr {100.0 * [dict get $entry error]}]] %, past 1 %"
        }
        if {![dict get $entry wire_pass]} {
            lappend failures "OpenSTA's [dict get $entry edge] wire delay on $name's reduced SPEF, [format %.4f [dict get $entry reduced wire]] ns, differs from the full SPEF's, [format %.4f [dict get $entry full wire]] ns, by [format %+.2f [expr {100.0 * [dict get $entry wire_error]}]] %, past 1 %"
        }
    }
    foreach entry [dict get $check playback] {
        set where "[dict get $entry name] [dict get $entry edge] at [dict get $entry slew] ns"
        if {![dict get $entry pass]} {
            lappend failures "$where: the driver into Ceff [format %.2f [dict get $entry ceff]] fF is [format %+.2f [expr {1e3 * [dict get $entry error]}]] ps off the full RC, past [format %.2f [expr {1e3 * [dict get $entry bound]}]] ps"
        }
        if {[dict exists $entry halved_pass] && ![dict get $entry halved_pass]} {
            lappend failures "$where: halving the step moves the full RC's delay by [format %.3f [expr {1e3 * [dict get $entry halved]}]] ps, a tenth of the bound or more"
        }
    }
    return $failures
}

# Write the reduction report
proc ::broscil::write_reduction_report {args} {
    lassign [parse_args write_reduction_report $args {-command -check -minutes} {}] options positional
    if {[llength $positional] != 1} {
        fail "write_reduction_report: give one file"
    }
    require_keys write_reduction_report $options {-command -check -minutes}
    set check [dict get $options -check]
    lassign [dict get $check driver] cell related output
    set corner [join [dict get [lindex [libread::read [dict get $check liberty]] 2] default_operating_conditions]]
    set slew [dict get $check slew]
    set rows [dict get $check rows]
    set first [lmap entry [dict get $check playback] {expr {[dict get $entry run] eq "first" ? $entry : [continue]}}]
    set slow [lmap entry [dict get $check playback] {expr {[dict get $entry run] eq "slow" ? $entry : [continue]}}]

    set lines {}
    lappend lines "# Reduction of the shuttle's nets" ""
    lappend lines "This report was written by `[dict get $options -command]`, run [run_stamp]; the reduction and its checks took [format %.1f [dict get $options -minutes]] minutes, with [dict get $check runs] ngspice runs and [dict get $check reused] finished runs of earlier jobs reused. Every figure below comes from that run." ""
    lappend lines "| Step | Rule |"
    lappend lines "|---|---|"
    lappend lines "| moments | y1, y2, y3 of the driving-point admittance, one pass over the RC tree of Broscil's SPEF |"
    lappend lines "| pi model | O'Brien and Savarino: Cfar = y2^2/y3, R = -y3^2/y2^3, Cnear = y1 - Cfar; a net under 1 ohm is a lumped C |"
    lappend lines "| Elmore delay | driver pin to load pin on the full tree |"
    lappend lines "| Ceff | $cell $related to $output at $corner from Broscil's committed Liberty; the pi with the load pin's capacitance of each edge; Dartu, Menezes and Pileggi's Thevenin driver, iterated from the total C (or the last load index, if lower) until a step moves it less than 0.1 %, at most 20 steps; a read outside the tables is an error |"
    lappend lines "| Ceff, ramp driver | Qian, Pullela and Pillage: the same iteration with the driver a voltage ramp and the charge matched at the output threshold; reported, not used |"
    lappend lines "| reduced SPEF | one *R_NET a structure, the pi by slot position, near capacitor first in *C2_R1_C1; the pi and *RC hold the load pin's rise capacitance, since OpenSTA adds none to a pi it reads; a companion file, NAME.falling.tcl, gives the falling output's pi and Elmore delays with the fall capacitance; read by OpenSTA with no warning |"
    lappend lines "| OpenSTA | report_dcalc and report_checks with dmp_ceff_elmore on the full and on the reduced SPEF of every net with a Ceff, at [format %g $slew] ns: Ceff and wire delay within 1 % |"
    lappend lines "| playback | ngspice: $cell into a capacitor of each edge's Ceff against $cell into the full RC, the load pin a capacitor of its Liberty capacitance; driver delay within 5 % or 2 ps, at [format %g $slew] ns and at the net's slow slew |"
    lappend lines ""

    # Tabulate the models
    lappend lines {*}[section "Moments, pi models and Elmore delays" "The wire alone, as Broscil's full SPEF holds it. y2 is negative for every RC tree; its unit is fF ps, and y3's fF ps^2. R is the largest resistance from the driver to a node. The last three columns are what the reduced SPEF holds: the pi and Elmore delay of a rising output, with the load pin's rise capacitance, [format %.3f [reduce::first_pin $rows]] fF; the falling output's, with its fall capacitance, are in the SPEF's companion file." "No. | Family | Layer | R (ohm) | y1 = C (fF) | y2 | y3 | Cnear (fF) | R pi (ohm) | Cfar (fF) | Elmore (ps) | written Cnear, R, Cfar | written Elmore (ps)"]
    foreach row $rows {
        set result [dict get $row result]
        set moments [dict get $result moments]
        set written [dict get $result written]
        lappend lines "| [dict get $row number] | [dict get $row family] | [expr {[dict get $row layer] eq "" ? "-" : [dict get $row layer]}] | [format %.2f [dict get $result resistance]] | [format %.3f [dict get $moments y1]] | [format %.5g [dict get $moments y2]] | [format %.5g [dict get $moments y3]] | [join [reduce::pi_cells [dict get $result pi]] { | }] | [format %.3f [lindex [dict values [dict get $result elmore]] 0]] | [join [reduce::pi_cells [dict get $written pi]] {, }] | [format %.3f [lindex [dict values [dict get $written elmore]] 0]] |"
    }
    lappend lines ""

    # Tabulate Ceff
    lappend lines {*}[section "Ceff of $cell at [format %g $slew] ns" "C is the wire's and the load pin's capacitance of each edge together; shielding is Ceff over C. Steps count the table reads until Ceff settled." "No. | C rise (fF) | Ceff rise (fF) | shielding | steps | C fall (fF) | Ceff fall (fF) | shielding | steps | ramp Ceff rise | ramp Ceff fall"]
    set outside {}
    foreach row $rows {
        if {[dict get $row outside] ne ""} {
            lappend lines "| [dict get $row number] | outside the tables | - | - | - | - | - | - | - | - | - |"
            lappend outside $row
            continue
        }
        set cells {}
        foreach edge {rise fall} {
            set figures [dict get $row result ceff $related $edge]
            lappend cells [format %.3f [dict get $figures total]] [format %.3f [dict get $figures ceff]] \
                [format %.3f [expr {[dict get $figures ceff] / [dict get $figures total]}]] [dict get $figures steps]
        }
        foreach edge {rise fall} {
            lappend cells [format %.3f [dict get $row result ceff $related $edge ramp_ceff]]
        }
        lappend lines "| [dict get $row number] | [join $cells { | }] |"
    }
    lappend lines ""
    if {[llength $outside]} {
        lappend lines "[llength $outside] structures have no Ceff: a read that the iteration needs lies past the last load index of $cell's tables, and a read outside a table is an error (design review DR-2). Each stands on signoff/pending as reduction:NAME:ceff until the index ranges are taken from the shuttle." ""
        lappend lines "| No. | Message |"
        lappend lines "|---|---|"
        foreach row $outside {
            lappend lines "| [dict get $row number] | [dict get $row outside] |"
        }
        lappend lines ""
    }

    # Show the OpenSTA comparison
    lappend lines {*}[section "OpenSTA on the reduced and the full SPEF" "Each net with a Ceff, read by OpenSTA once as Broscil's full SPEF and once as its reduced SPEF, $cell's $related to $output at [format %g $slew] ns, dmp_ceff_elmore. OpenSTA reduces the full SPEF itself, with the load pin at the load. It keeps an *R_NET's pi under the rising edge only, so a falling output would see no wire; sta/reduced_spef.tcl sets the falling edge's pi and Elmore delays from the reduced SPEF's companion file, which holds the load pins' fall capacitance ([reduce::falling_count [dict get $check sta]] of [llength [dict get $check sta]] edges took it). The wire delay is OpenSTA's, from the driver pin to the load pin. The last two columns put OpenSTA's arrival at the load pin on the reduced SPEF beside ngspice's on the full RC with the pin as a capacitor; the timing proof judges that, not this report." "No. | Edge | Ceff full (fF) | Ceff reduced (fF) | Error | Wire full (ps) | Wire reduced (ps) | Error | Verdict | Broscil's Ceff (fF) | OpenSTA arrival (ps) | ngspice (ps)"]
    foreach entry [dict get $check sta] {
        set edge [dict get $entry edge]
        set row [reduce::row_named $rows [dict get $entry name]]
        set own [dict get $row result ceff $related $edge ceff]
        set played [reduce::entry_of $first [dict get $entry name] $edge]
        set verdict [expr {[dict get $entry pass] && [dict get $entry wire_pass] ? "pass" : "miss"}]
        lappend lines "| [dict get $entry number] | $edge | [format %.3f [dict get $entry full ceff]] | [format %.3f [dict get $entry reduced ceff]] | [format %+.2f [expr {100.0 * [dict get $entry error]}]] % | [format %.2f [expr {1e3 * [dict get $entry full wire]}]] | [format %.2f [expr {1e3 * [dict get $entry reduced wire]}]] | [format %+.2f [expr {100.0 * [dict get $entry wire_error]}]] % | $verdict | [format %.3f $own] | [format %.2f [expr {1e3 * [dict get $entry reduced arrival]}]] | [format %.2f [expr {1e3 * [dict get $played load_delay]}]] |"
    }
    lappend lines ""
    lappend lines "OpenSTA's own reduction of each full SPEF gives the pi that Broscil computes with the load pin (the Ceff column's pi), to every printed digit: the second computation of the moments. OpenSTA stops its Ceff iteration at 1 % on each parameter; its Ceff on the full SPEF beside Broscil's is an agreement check of the same method, not an independent one." ""

    # Show the playback
    foreach {title entries} [list "at [format %g $slew] ns" $first "at each net's slow slew" $slow] {
        lappend lines {*}[section "Ceff played back in ngspice $title" "Delay from the input's threshold to the driver pin's, $cell driven by the driver waveform, the characteriser's input edge. The full RC ends in a capacitor of the load pin's Liberty capacitance, as Ceff counts it; the bound is the larger of 5 % and 2 ps. The load-cell column runs the full RC with the load cell itself, which tests the Liberty's pin capacitance rather than the reduction, and is not judged. The load-pin columns are ngspice's on the full RC." "No. | Edge | Slew (ns) | Ceff (fF) | full RC (ps) | into Ceff (ps) | Error | Bound (ps) | Verdict | Liberty at Ceff (ps) | load cell (ps) | its error | load pin delay (ps) | load pin transition (ps) | ramp Ceff (fF) | its error"]
        foreach entry $entries {
            set full [dict get $entry full]
            lappend lines "| [dict get $entry number] | [dict get $entry edge] | [format %g [dict get $entry slew]] | [format %.3f [dict get $entry ceff]] | [format %.2f [expr {1e3 * $full}]] | [format %.2f [expr {1e3 * [dict get $entry played]}]] | [format %+.2f [expr {100.0 * [dict get $entry error] / $full}]] % | [format %.2f [expr {1e3 * [dict get $entry bound]}]] | [expr {[dict get $entry pass] ? "pass" : "miss"}] | [format %.2f [expr {1e3 * [dict get $entry table]}]] | [format %.2f [expr {1e3 * [dict get $entry cell]}]] | [format %+.2f [expr {100.0 * ($full - [dict get $entry cell]) / [dict get $entry cell]}]] % | [format %.2f [expr {1e3 * [dict get $entry load_delay]}]] | [format %.2f [expr {1e3 * [dict get $entry load_transition]}]] | [format %.3f [dict get $entry ramp_ceff]] | [format %+.2f [expr {100.0 * [dict get $entry ramp_error] / $full}]] % |"
        }
        lappend lines ""
        set worst [reduce::worst $entries]
        if {$worst ne ""} {
            lappend lines "The worst is structure [dict get $worst number], [dict get $worst edge], at [format %+.2f [expr {100.0 * [dict get $worst error] / [dict get $worst full]}]] %." ""
        }
    }
    foreach entry [dict get $check playback] {
        if {[dict exists $entry halved]} {
            lappend lines "Halving the step on structure [dict get $entry number] at [format %g [dict get $entry slew]] ns moved the full RC's [dict get $entry edge] delay by [format %.4f [expr {1e3 * [dict get $entry halved]}]] ps; a tenth of the bound is [format %.3f [expr {100.0 * [dict get $entry bound]}]] ps." ""
        }
    }
    write_text [lindex $positional 0] [join $lines \n]\n
    say "write_reduction_report: [lindex $positional 0]"
}

# Format a pi model's cells of a report row
proc ::broscil::reduce::pi_cells {model} {
    if {[dict get $model lumped]} {
        return [list "lumped C of [format %.3f [dict get $model near]]" - -]
    }
    return [list [format %.3f [dict get $model near]] [format %.1f [dict get $model resistance]] [format %.3f [dict get $model far]]]
}

# Return the load pin's rise capacitance of the first row that has one
proc ::broscil::reduce::first_pin {rows} {
    foreach row $rows {
        if {[dict size [dict get $row result pins rise]]} {
            return [lindex [dict values [dict get $row result pins rise]] 0]
        }
    }
    return 0.0
}

# Count the falling edges that took the companion file's pi
proc ::broscil::reduce::falling_count {entries {key falling_set}} {
    return [llength [lmap entry $entries {expr {[dict get $entry $key] ? 1 : [continue]}}]]
}

# Find a row by name
proc ::broscil::reduce::row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    ::broscil::fail "reduction report: no row named $name" REDUCE
}

# Find a playback entry by net and edge
proc ::broscil::reduce::entry_of {entries name edge} {
    foreach entry $entries {
        if {[dict get $entry name] eq $name && [dict get $entry edge] eq $edge} {
            return $entry
        }
    }
    ::broscil::fail "reduction report: no playback of $name $edge" REDUCE
}

# namespace ::broscil::reduce
