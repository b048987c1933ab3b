# Structure extraction: KLayout resistance, Magic capacitance, networks and DRC

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
::broscil::load_kit ihp-sg13g2
set scratch [file join $test_root build tests extraction]
file delete -force $scratch
file mkdir $scratch
set liberty [file join $test_root liberty broscil_typ_1p20V_25C.lib]
set inverter {sg13g2_inv_1 A Y}

# Write a Magic technology with scaled sidewall rules
# The kit's values times the scale, each offset on Magic's 0.01 um grid.
proc sidewall_tech {name scale} {
    set rules [dict create]
    foreach layer {Metal1 Metal2 Metal3} {
        lassign [::broscil::closed::magic_sidewall $layer] value offset
        dict set rules $layer [dict create value [expr {$scale * $value}] offset [expr {round($offset / 0.01) * 0.01}]]
    }
    return [dict get [::broscil::write_magic_tech -rules $rules [file join $::scratch tech-$name]] tech]
}
set kit_like [sidewall_tech kit 1.0]
set lower [sidewall_tech lower 0.6]

# Run KLayout's resistance on a hand-written structure list
# Returns the resistance from drive to load of the fine network.
proc pex_case {name layer shapes pins cuts mesh} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set lines [list "# test case $name" "dbu 0.001"]
    dict for {known numbers} $::broscil::structure::gds {
        set sheet [dict get [::broscil::itf::conductor [::broscil::kit_stack] $known] sheet]
        lappend lines "layer $known $numbers $sheet"
    }
    lappend lines "structure $name $layer"
    foreach shape $shapes {
        lappend lines "shape $layer signal $shape"
    }
    dict for {pin port} $pins {
        lappend lines "pin $pin $layer $port" "port $pin $layer $port"
    }
    foreach cut $cuts {
        lappend lines "cut $cut"
    }
    lappend lines "mesh $mesh" end
    set list [file join $folder case.txt]
    set gds [file join $folder case.gds]
    ::broscil::write_text $list [join $lines \n]\n
    set script [file join $::test_root layout structures.py]
    ::broscil::extract::run_tool $folder draw [list [::broscil::extract::python] $script draw $list $gds]
    ::broscil::extract::run_tool $folder resistance [list [::broscil::extract::python] $script resistance $list $gds $folder]
    set fine [::broscil::extract::read_network [file join $folder $name.rnet]]
    set weights [::broscil::extract::weights $layer $fine]
    set coarse [::broscil::extract::coarsen $fine $weights 1]
    set net [::broscil::extract::spef_net $coarse 1.0 $::inverter $::inverter]
    return [dict get [::broscil::extract::figures $net] resistance]
}

# Write a list for a straight Metal2 wire
# 100 um by 0.2 um, ports one database unit thick at both ends.
set wire_shapes {{0 0 100 0.2}}
set wire_pins {drive {0 0 0.001 0.2} load {99.999 0 100 0.2}}

puts "== KLayout resistance of a straight wire"

test extraction-1.1 {straight wire against squares counted by hand} -body {
    # Metal2 0.088 ohm/sq; the ports take 0.001 um at each end:
    # 0.088 * (100 - 0.002) / 0.2 = 43.99912 ohm
    pex_case wire Metal2 $wire_shapes $wire_pins {} {0.0004 1000}
} -match near -result {43.99912 1e-6}

test extraction-1.2 {refining the mesh moves the straight wire by less than 0.5 % (DR-9)} -body {
    set coarse [pex_case wire_coarse Metal2 $wire_shapes $wire_pins {} {0.01 1 all}]
    set fine [pex_case wire_fine Metal2 $wire_shapes $wire_pins {} {0.000156 1 all}]
    list [expr {abs($coarse / 43.99912 - 1) < 0.005}] [expr {abs($fine / 43.99912 - 1) < 0.005}] [expr {abs($fine / $coarse - 1) < 0.005}]
} -result {1 1 1}

test extraction-1.3 {an L corner converges within 0.5 % and counts about 0.56 squares} -body {
    # Metal1 0.16 um wide, arms 10 um to the corner's outer edge: 2 * (10 - 0.16) / 0.16
    # = 123 squares of straight arm plus the corner square, 0.559 squares for an L bend,
    # at 0.11 ohm/sq: 13.592 ohm.
    set shapes {{0 0 10 0.16} {9.84 0.16 10 10}}
    set pins {drive {0 0 0.001 0.16} load {9.84 9.999 10 10}}
    set eighth [pex_case corner_eighth Metal1 $shapes $pins {} {0.0004 1000}]
    set sixteenth [pex_case corner_sixteenth Metal1 $shapes $pins {} {0.0001 1000}]
    list [expr {abs($eighth / $sixteenth - 1) < 0.005}] [expr {abs($sixteenth / 13.592 - 1) < 0.005}]
} -result {1 1}

test extraction-1.4 {a cut outside the signal fails} -body {
    pex_case stray Metal2 $wire_shapes $wire_pins {{50 1 50.001 1.2}} {0.0004 1000}
} -returnCodes error -match glob -result {*port cut0 is not inside the signal polygon*}

test extraction-1.5 {internal cuts split the wire into equal sections} -body {
    # Four cuts at 20, 40, 60 and 80 um make five sections; the total is the same less
    # the four cut strips: 0.088 * (100 - 0.006) / 0.2 = 43.99736 ohm.
    set cuts {}
    foreach x {20 40 60 80} {
        lappend cuts [list $x 0 [expr {$x + 0.001}] 0.2]
    }
    pex_case wire_cuts Metal2 $wire_shapes $wire_pins $cuts {0.0004 1000}
} -match near -result {43.99736 1e-6}

puts "== networks by hand"

# Build a fine network of a chain
proc chain {values weights} {
    set nodes [list drive]
    for {set index 1} {$index < [llength $values]} {incr index} {
        lappend nodes c$index
    }
    lappend nodes load
    set resistors {}
    foreach value $values a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
        lappend resistors [list $a $b $value]
    }
    set weight_dict [dict create]
    foreach node $nodes weight $weights {
        dict set weight_dict $node $weight
    }
    return [list [dict create pieces {} resistors $resistors] $weight_dict]
}

test extraction-2.1 {halving a uniform chain keeps R, the weights and the Elmore sum} -body {
    # Eight 10 ohm sections, weight 1 a node and 0.5 at the ends. Keeping every second
    # node gives four 20 ohm sections; each removed node's weight splits half and half:
    # interior kept nodes 2, ends 1. Elmore sum, resistance times weight: fine
    # 10+20+...+70 + 80*0.5 = 320, coarse 20*2 + 40*2 + 60*2 + 80*1 = 320.
    lassign [chain {10 10 10 10 10 10 10 10} {0.5 1 1 1 1 1 1 1 0.5}] fine weights
    set coarse [::broscil::extract::coarsen $fine $weights 4]
    set net [::broscil::extract::spef_net $coarse 8.0 $inverter $inverter]
    set figures [::broscil::extract::figures $net]
    list [dict get $figures sections] [dict get $figures resistance] [dict get $figures capacitance] \
        [format %.6g [expr {[dict get $figures elmore] * 1e6}]] [lsort -real [lmap cap [dict get $net caps] {lindex $cap 1}]]
} -result {4 80.0 8.0 320 {1.0 1.0 2.0 2.0 2.0}}

test extraction-2.2 {a removed node splits its weight by resistive position} -body {
    # Drive -10- c1 -30- load, weight 4 at c1 and none at the ends: c1 sits a quarter of
    # the way along, so the drive gets 3 and the load 1.
    lassign [chain {10 30} {0 4 0}] fine weights
    set coarse [::broscil::extract::coarsen $fine $weights 1]
    list [dict get $coarse resistors] [dict get $coarse weights]
} -result {{{drive load 40.0}} {drive 3.0 load 1.0}}

test extraction-2.3 {the same chain reversed gives the drive 1 and the load 3} -body {
    lassign [chain {30 10} {0 4 0}] fine weights
    set coarse [::broscil::extract::coarsen $fine $weights 1]
    dict get $coarse weights
} -result {drive 1.0 load 3.0}

test extraction-2.4 {a branch point is kept and the Elmore delay counts the branch at its meeting point} -body {
    # drive -10- n1 -20- load, and n1 -5- n2. Caps n1 2, n2 3, load 4 fF.
    # Elmore at the load: 10*2 + 10*3 (n2 meets the path at n1) + 30*4 = 170 ohm fF.
    set net [dict create name wire \
        pins {u_drive:Y {direction O cell sg13g2_inv_1} u_load:A {direction I cell sg13g2_inv_1}} \
        caps {{wire:1 2.0} {wire:2 3.0} {u_load:A 4.0}} \
        resistors {{u_drive:Y wire:1 10.0} {wire:1 u_load:A 20.0} {wire:1 wire:2 5.0}}]
    set figures [::broscil::extract::figures $net]
    list [dict get $figures resistance] [dict get $figures capacitance] [format %.6g [expr {[dict get $figures elmore] * 1e6}]]
} -result {30.0 9.0 170}

test extraction-2.5 {a loop of resistors fails} -body {
    set net [dict create name wire \
        pins {u_drive:Y {direction O cell sg13g2_inv_1} u_load:A {direction I cell sg13g2_inv_1}} \
        caps {{u_load:A 1.0}} \
        resistors {{u_drive:Y wire:1 1.0} {wire:1 u_load:A 1.0} {u_drive:Y u_load:A 1.0}}]
    ::broscil::extract::figures $net
} -returnCodes error -match glob -result {*is not a tree*}

test extraction-2.6 {a network without a load node fails} -body {
    set fine [dict create pieces {} resistors {{drive c1 1.0}}]
    ::broscil::extract::coarsen $fine {drive 1.0 c1 1.0} 1
} -returnCodes error -match glob -result {*has no load node*}

test extraction-2.7 {a net of 9 or 201 sections fails, 10 and 200 pass} -body {
    set outcomes {}
    foreach count {9 10 200 201} {
        lappend outcomes [catch {::broscil::extract::check_sections s01 $count}]
    }
    set outcomes
} -result {1 0 0 1}

test extraction-2.8 {a dead-end branch folds into its branch point and keeps the Elmore sum} -body {
    # drive -10- j -10- load, and a finger j -5- f1 -5- tip with weight 1 at f1 and 1 at the
    # tip, 1 at j. Asked for one section, the finger folds: j carries 3, then j splits half
    # and half to drive and load. Elmore sum at the load before: 10*(1+1+1) + 20*0 = 30;
    # after: 20 * 1.5 = 30.
    set fine [dict create pieces {} resistors {{drive j 10.0} {j load 10.0} {j f1 5.0} {f1 tip 5.0}}]
    set coarse [::broscil::extract::coarsen $fine {j 1.0 f1 1.0 tip 1.0} 1]
    list [dict get $coarse resistors] [dict get $coarse weights]
} -result {{{drive load 20.0}} {drive 1.5 load 1.5}}

puts "== readers"

test extraction-3.1 {Magic's netlist sums the signal's capacitors in every unit} -body {
    # 22.5 fF + 0.5 pF + 300 aF + 1e-15 F to ground nets; the cap between two ground
    # nets does not count: 22.5 + 500 + 0.3 + 1 = 523.8 fF.
    set path [file join $scratch good.spice]
    ::broscil::write_text $path "* test\nC0 vss_a drive 22.5f\nC1 drive sub 0.5p\nC2 sub drive 300a\nC3 drive vss_b 1e-15\nC4 vss_a sub 9f\n.end\n"
    ::broscil::extract::read_magic $path
} -match near -result {523.8 1e-9}

test extraction-3.2 {drive and load as separate nets fail as an open} -body {
    set path [file join $scratch open.spice]
    ::broscil::write_text $path "C0 drive sub 1f\nC1 load sub 1f\n"
    ::broscil::extract::read_magic $path
} -returnCodes error -match glob -result {*names the signal drive and load*}

test extraction-3.3 {a resistor line in Magic's netlist fails} -body {
    set path [file join $scratch device.spice]
    ::broscil::write_text $path "C0 drive sub 1f\nR0 drive sub 10\n"
    ::broscil::extract::read_magic $path
} -returnCodes error -match glob -result {*line 2 is not a capacitor*}

test extraction-3.4 {a netlist without the signal fails} -body {
    set path [file join $scratch nosignal.spice]
    ::broscil::write_text $path "C0 vss sub 1f\n"
    ::broscil::extract::read_magic $path
} -returnCodes error -match glob -result {*by no label*}

test extraction-3.5 {a missing netlist fails} -body {
    ::broscil::extract::read_magic [file join $scratch none.spice]
} -returnCodes error -match glob -result {*Magic wrote no netlist*}

test extraction-3.6 {a garbled resistor line in a network fails} -body {
    set path [file join $scratch garbled.rnet]
    ::broscil::write_text $path "piece 0 1.0 2.0 drive load\nres drive load -3\n"
    ::broscil::extract::read_network $path
} -returnCodes error -match glob -result {*line 2 is a garbled resistor*}

test extraction-3.7 {an unknown line in a network fails} -body {
    set path [file join $scratch unknown.rnet]
    ::broscil::write_text $path "res drive load 3\nnode drive\n"
    ::broscil::extract::read_network $path
} -returnCodes error -match glob -result {*line 2 cannot be read*}

test extraction-3.8 {a network with no resistor fails} -body {
    set path [file join $scratch empty.rnet]
    ::broscil::write_text $path "piece 0 1.0 2.0 drive\n"
    ::broscil::extract::read_network $path
} -returnCodes error -match glob -result {*holds no resistor*}

puts "== extraction of one structure a family, at N and N/2 sections"

# Define one structure a family and its copy at half the sections
::broscil::structure::clear
::broscil::define_structure 1 -family serpentine -layer Metal3 -width_factor 1 -runs 6 -run_length 100 -sections 40
::broscil::define_structure 2 -family serpentine -layer Metal3 -width_factor 1 -runs 6 -run_length 100 -sections 20
::broscil::define_structure 3 -family coupled -layer Metal1 -spacing_factor 1 -runs 4 -run_length 100 -sections 40
::broscil::define_structure 4 -family coupled -layer Metal1 -spacing_factor 1 -runs 4 -run_length 100 -sections 20
::broscil::define_structure 5 -family comb -layer Metal2 -fingers 80 -finger_length 24 -under plane -sections 80
::broscil::define_structure 6 -family comb -layer Metal2 -fingers 80 -finger_length 24 -under plane -sections 40
::broscil::define_structure 7 -family plate -layer Metal2 -tiles 3 -tile 25 -under plane -sections 24
::broscil::define_structure 8 -family plate -layer Metal2 -tiles 3 -tile 25 -under plane -sections 12
::broscil::define_structure 9 -family serpentine -layer Metal2 -width_factor 1 -runs 1 -run_length 20 -sections 10
set drawn [::broscil::write_structures [file join $scratch family]]
set results [::broscil::extract_structures -list [dict get $drawn list] -gds [dict get $drawn gds] \
    -liberty $liberty -driver $inverter -load $inverter -tech $lower [file join $scratch family]]

foreach {full half family} {s01 s02 serpentine s03 s04 coupled s05 s06 comb s07 s08 plate} {
    test extraction-4.$family {halving the sections moves R, C and the Elmore delay by under 0.5 % (DR-5)} -body {
        # The comb is the shuttle's size, 80 fingers, so its fingers fold into the spine.
        set a [dict get $results $full]
        set b [dict get $results $half]
        puts "  $family: sections [dict get $a sections] and [dict get $b sections], R [dict get $a resistance] and [dict get $b resistance], Elmore [dict get $a elmore] and [dict get $b elmore] ns"
        set moved {}
        foreach figure {resistance capacitance elmore} {
            lappend moved [expr {abs([dict get $b $figure] / [dict get $a $figure] - 1) < 0.005}]
        }
        set sections [list [dict get $a sections] [dict get $b sections]]
        list $moved [expr {[dict get $b sections] <= 0.6 * [dict get $a sections]}] \
            [expr {[tcl::mathfunc::min {*}$sections] >= 10 && [tcl::mathfunc::max {*}$sections] <= 200}]
    } -result {{1 1 1} 1 1}
}

test extraction-5.1 {Magic's C of a plate over a plane lies within 10 % of the ITF's parallel plate} -body {
    # Three 25 um tiles of Metal2 over a Metal1 plane: 1875 um^2 at epsilon0 * 4.1 / 0.50 um
    # (ox1, 0.92 um, less Metal1's 0.42) = 0.07260 fF/um^2, 136.1 fF. Magic's figure adds
    # fringe and the leads.
    set stack [::broscil::kit_stack]
    set low [dict get [::broscil::itf::conductor $stack Metal1] top]
    set high [dict get [::broscil::itf::conductor $stack Metal2] bottom]
    set plate [expr {3 * 625.0 * [::broscil::itf::plate $stack $low $high]}]
    set magic [dict get $results s07 capacitance]
    list [format %.1f $plate] [expr {abs($magic / $plate - 1) < 0.10}]
} -result {136.1 1}

test extraction-5.3 {a Metal2 line with its two via stacks against squares and vias by hand} -body {
    # 20 um of line and two 5 um leads, 0.2 um wide, less the 0.7 um of each lead under its
    # pad: (20 + 2 * 4.3) / 0.2 = 143 squares at 0.088 ohm, 12.584 ohm; each pin's Via1 array
    # is four 9 ohm vias in parallel, 2.25 ohm, twice: 17.084 ohm. Pads add a little spreading.
    dict get $results s09 resistance
} -match near -result {17.084 0.02}

test extraction-5.4 {lower sidewall rules lower the coupled lines' C alone} -body {
    # Magic applies no sidewall between a net's own folds, fingers or tiles, so the
    # serpentine, the comb and the plate keep the kit's C, but for Magic's fifth digit.
    set same {}
    foreach name {s01 s05 s07} {
        lappend same [expr {abs([dict get $results $name capacitance] / [dict get $results $name kit_capacitance] - 1.0) < 1e-4}]
    }
    set coupled [expr {[dict get $results s03 capacitance] / [dict get $results s03 kit_capacitance]}]
    puts "  coupled: [dict get $results s03 capacitance] fF with 0.6 times the kit's sidewall, [dict get $results s03 kit_capacitance] fF with the kit's"
    list $same [expr {$coupled > 0.6 && $coupled < 0.9}]
} -result {{1 1 1} 1}

test extraction-5.5 {the SPEF holds the C of Magic's run with the written rules} -body {
    # The SPEF net's C against each Magic run's netlist
    set record [::broscil::extract::read_magic [file join $scratch family magic s03.spice]]
    set kit [::broscil::extract::read_magic [file join $scratch family magic-kit s03.spice]]
    set spef [dict get $results s03 capacitance]
    list [expr {abs($spef / $record - 1.0) < 1e-4}] [expr {abs($spef / $kit - 1.0) < 1e-4}]
} -result {1 0}

test extraction-5.2 {every SPEF written reads back and names the inverter pins} -body {
    set net [dict get [::broscil::read_spef [dict get $results s03 spef]] nets wire]
    dict keys [dict get $net pins]
} -result {u_drive:Y u_load:A}

test extraction-4.9 {a comb asked for more sections than its spine holds stays within 200} -body {
    # 80 fingers leave about 90 sections of spine and leads once the fingers fold in
    set count [dict get $results s05 sections]
    expr {$count >= 10 && $count <= 200}
} -result 1

puts "== a structure over 1.5 pF"

test extraction-6.1 {a structure above 1.5 pF is refused (DR-2)} -body {
    # 30 runs of 150 um of Metal2 at minimum spacing to ground hold about 2 pF.
    ::broscil::structure::clear
    ::broscil::define_structure 1 -family coupled -layer Metal2 -spacing_factor 1 -runs 30 -run_length 150
    set drawn [::broscil::write_structures [file join $scratch large]]
    ::broscil::extract_structures -list [dict get $drawn list] -gds [dict get $drawn gds] \
        -liberty $liberty -driver $inverter -load $inverter -tech $kit_like [file join $scratch large]
} -returnCodes error -match glob -result {*s01 has * fF, above the 1500.0 fF limit of a structure (DR-2)*}

test extraction-6.2 {an extraction without a technology fails} -body {
    ::broscil::extract_structures -list [dict get $drawn list] -gds [dict get $drawn gds] \
        -liberty $liberty -driver $inverter -load $inverter [file join $scratch large]
} -returnCodes error -result {extract_structures: -tech is needed}

test extraction-6.3 {an unreadable technology fails} -body {
    ::broscil::extract_structures -list [dict get $drawn list] -gds [dict get $drawn gds] \
        -liberty $liberty -driver $inverter -load $inverter -tech [file join $scratch none.tech] [file join $scratch large]
} -returnCodes error -match glob -result {extract_structures: cannot read the Magic technology */none.tech}

test extraction-6.4 {a technology that Magic cannot load leaves no netlist and fails} -body {
    # Magic keeps no technology of this name, so capacitance.tcl stops before extracting.
    set bad [::broscil::write_text [file join $scratch bad.tech] "tech\n  format 35\n  broken\nend\n"]
    ::broscil::extract::magic [file join $scratch badtech] [dict get $drawn gds] [::broscil::structure::all] $bad
} -returnCodes error -match glob -result {Magic wrote no netlist */badtech/s01.spice}

puts "== the kit's DRC deck"

# Draw two cells: lines at the minimum spacing and 5 nm closer
proc drc_case {} {
    set folder [file join $::scratch drc_case]
    file mkdir $folder
    set script [file join $folder draw.py]
    ::broscil::write_text $script [join {
        "import klayout.db as db"
        "layout = db.Layout()"
        "layout.dbu = 0.001"
        "top = layout.create_cell('shuttle')"
        "metal2 = layout.layer(10, 0)"
        "for offset, (name, space) in enumerate((('good', 210), ('bad', 205))):"
        "    cell = layout.create_cell(name)"
        "    cell.shapes(metal2).insert(db.Box(0, 0, 10000, 200))"
        "    cell.shapes(metal2).insert(db.Box(0, 200 + space, 10000, 400 + space))"
        "    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, offset * 20000)))"
        "layout.write('case.gds')"
    } \n]\n
    ::broscil::extract::run_tool $folder draw [list [::broscil::extract::python] $script]
    return [file join $folder case.gds]
}

test extraction-7.1 {a spacing 5 nm under the minimum is found in its own cell only} -body {
    set gds [drc_case]
    set result [::broscil::check_structures -gds $gds [file join $scratch drc_case]]
    list [dict get $result violations] [expr {[dict get $result rules] > 100}]
} -result {{bad {M2.b 1}} 1}

test extraction-7.2 {a report database with an item but no rule fails} -body {
    set path [file join $scratch garbled.lyrdb]
    ::broscil::write_text $path "<report-database><items><item><cell>a</cell></item></items></report-database>\n"
    ::broscil::extract::read_lyrdb $path
} -returnCodes error -match glob -result {*an item without a rule or a cell*}

test extraction-7.3 {a file that is not a report database fails} -body {
    set path [file join $scratch garbled2.lyrdb]
    ::broscil::write_text $path "nothing\n"
    ::broscil::extract::read_lyrdb $path
} -returnCodes error -match glob -result {*is not a KLayout report database*}

test extraction-7.4 {a missing GDS fails} -body {
    ::broscil::check_structures -gds [file join $scratch none.gds] $scratch
} -returnCodes error -match glob -result {*cannot read*none.gds*}

cleanupTests
