# Structure report

namespace eval ::broscil {
    namespace export write_structure_report
}

# Describe a structure's geometry
proc ::broscil::structure_geometry {entry} {
    if {[dict get $entry family] eq "none"} {
        return "no wire"
    }
    set geometry [dict get $entry geometry]
    set width [format %g [dict get $geometry width]]
    switch -- [dict get $entry family] {
        serpentine {
            return "$width um wide, [dict get $entry runs] runs of [format %g [dict get $entry run_length]] um, folds [format %g [dict get $geometry space]] um apart"
        }
        coupled {
            return "$width um wide, [dict get $entry runs] runs of [format %g [dict get $entry run_length]] um, ground lines [format %g [dict get $geometry space]] um away"
        }
        comb {
            set plane [dict get $geometry plane]
            set under [expr {$plane eq "" ? "the substrate" : "a [dict get $plane layer] plane"}]
            return "[dict get $entry fingers] fingers of [format %g [dict get $entry finger_length]] um, $width um wide and [format %g [dict get $geometry space]] um apart, over $under"
        }
        plate {
            set plane [dict get $geometry plane]
            set under [expr {$plane eq "" ? "the substrate" : "a [dict get $plane layer] plane"}]
            return "[dict get $entry tiles] [expr {[dict get $entry tiles] == 1 ? "tile" : "tiles"}] of [format %g [dict get $entry tile]] um square, over $under"
        }
    }
}

# Write the structure report
proc ::broscil::write_structure_report {args} {
    lassign [parse_args write_structure_report $args {-command -results -drc -rank -driver -span -minutes} {}] options positional
    if {[llength $positional] != 1} {
        fail "write_structure_report: give one file"
    }
    foreach key {-command -results -drc -rank -driver -span -minutes} {
        if {![dict exists $options $key]} {
            fail "write_structure_report: needs $key"
        }
    }
    set results [dict get $options -results]
    set drc [dict get $options -drc]
    set rank [dict get $options -rank]
    set driver [dict get $options -driver]
    lassign [dict get $options -span] low high
    set stamp [run_stamp]
    set violations [dict get $drc violations]

    set lines {}
    lappend lines "# Shuttle structures" ""
    lappend lines "This report was written by `[dict get $options -command]`, run $stamp; drawing, DRC and extraction took [format %.1f [dict get $options -minutes]] minutes. Every figure below comes from that run." ""
    lappend lines "| Step | Tool | Result |"
    lappend lines "|---|---|---|"
    set drawn [llength [lmap entry [structure::all] {expr {[dict get $entry family] eq "none" ? [continue] : 1}}]]
    lappend lines "| drawing | KLayout [klayout_version] (klayout.db), layout/structures.py | $drawn structures, one cell each; structure 0 has no wire |"
    lappend lines "| DRC | the kit's deck, run_drc.py --no_density --density_thr=1, [dict get $drc rules] rules run | [expr {[dict size $violations] ? "[dict size $violations] cells with violations" : "no violation"}] |"
    lappend lines "| resistance | KLayout pex, RNetExtractor, polygon ports across the lead, cuts along the path | sheet resistance from the kit's ITF |"
    lappend lines "| capacitance, of record | Magic [magic_version] with the kit's extraction rules but for the sidewall rules of Metal1 to Metal3, fitted to Broscil's 2-D solution (reports/closed-form.md), `extract all`, `ext2spice cthresh 0` | coupling to grounded neighbours and planes counted as ground; every SPEF and later step reads it |"
    lappend lines "| capacitance, kit's rules | the same Magic run with the kit's technology unchanged | a comparison column, read by no later step |"
    lappend lines "| SPEF | Broscil's writer, read back by its reader and by OpenSTA | every file read with no warning |"
    lappend lines ""
    lappend lines "Density (and the slit density that the kit's density deck checks) is a chip rule met by fill; it was not checked here. R/Rd is the wire's resistance from driver pin to load pin over the resistance of sg13g2_inv_1 at typ_1p20V_25C, [format %.0f $driver] ohm: the slope of its delay with load over the last load interval at the first slew of Broscil's own Liberty, over ln 2, averaged over the rising and falling output. The Elmore delay is from driver pin to load pin on the full RC." ""
    lappend lines "| No. | Family | Layer | Geometry | Sections | R (ohm) | C (fF) | C, kit's rules (fF) | kit's over record | Elmore (ps) | R/Rd | DRC |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach entry [structure::all] {
        set name [dict get $entry name]
        set figures [dict get $results $name]
        set layer [expr {[dict get $entry family] eq "none" ? "-" : [dict get $entry layer]}]
        set check [expr {[dict exists $violations $name] ? [join [lmap {rule count} [dict get $violations $name] {string cat "$rule ($count)"}] {, }] : "clean"}]
        if {[dict get $entry family] eq "none"} {
            set check "nothing drawn"
        }
        set capacitance [dict get $figures capacitance]
        set kit [dict get $figures kit_capacitance]
        set change [expr {$capacitance > 0 ? [format "%+.1f %%" [expr {100.0 * ($kit / $capacitance - 1.0)}]] : "-"}]
        lappend lines [format "| %d | %s | %s | %s | %d | %.2f | %.2f | %.2f | %s | %.3f | %.4f | %s |" [dict get $entry number] \
            [dict get $entry family] $layer [structure_geometry $entry] [dict get $figures sections] \
            [dict get $figures resistance] $capacitance $kit $change [expr {1000.0 * [dict get $figures elmore]}] \
            [expr {[dict get $figures resistance] / $driver}] $check]
    }
    lappend lines ""
    lappend lines {*}[section "Sizing and rank" "" "Figure | Value | Bound"]
    lappend lines "| lowest R/Rd of a line, comb or serpentine | [format %.4f $low] | at least 0.02, at most 0.05 so the set spans the range |"
    lappend lines "| highest R/Rd | [format %.4f $high] | at most 1, at least 0.5 |"
    set largest [tcl::mathfunc::max {*}[lmap {name figures} $results {dict get $figures capacitance}]]
    lappend lines "| largest C | [format %.1f $largest] fF | at most 1500 fF |"
    foreach {part title} {resistance "squares per layer, on the serpentines and coupled lines" capacitance "same-layer, layer-below and substrate area over distance, on every structure"} {
        set figures [dict get $rank $part]
        lappend lines "| odd design matrix of $title: rows, columns with the intercept | [dict get $figures odd], [dict get $figures terms] | full rank, every term in two odd and two even rows |"
        lappend lines "| its condition number, columns scaled to unit length | [format %.3g [dict get $figures condition]] | at most 1e6 |"
    }
    set stacked [llength [lmap entry [structure::all] {
        if {[dict get $entry family] eq "none" || [dict get $entry layer] eq "Metal1"} continue
        set entry
    }]]
    lappend lines ""
    lappend lines "Plates sit below the resistance range on purpose: they are the capacitance references, and their resistance (leads, straps and spreading) is never used. Every pin is on Metal1, as a cell's pin is: the $stacked structures on Metal2 and Metal3 end at each pin in a via stack, a 2 by 2 array of Via1 (and of Via2 on Metal3) in 0.7 um pads, whose resistance is in R. The kit's ITF has no temperature coefficient, so these resistances hold at every corner."
    lappend lines ""
    lappend lines "OpenSTA reads each SPEF with the committed Liberty of typ_1p20V_25C, whose index ranges come from these structures (reports/library-typ_1p20V_25C.md); tests/library/ranges.test checks that every wire and input a ring stage drives, and every far-end slew, lies inside the tables of its cell at each corner."
    return [write_lines write_structure_report [lindex $positional 0] $lines]
}

# Return Magic's version
proc ::broscil::magic_version {} {
    if {[catch {exec magic --version} version]} {
        fail "cannot read Magic's version: $version" TOOL
    }
    return [string trim $version]
}

# Return KLayout's version
proc ::broscil::klayout_version {} {
    if {[catch {exec [extract::python] -c "import klayout; print(klayout.__version__)"} version]} {
        fail "cannot read the klayout module's version: $version" TOOL
    }
    return [string trim $version]
}

# namespace ::broscil
