# Shuttle ranges: the loads and input slews that the rings put on each cell

namespace eval ::broscil {
    namespace export shuttle_ranges write_ranges read_ranges check_ranges range_grid
}

namespace eval ::broscil::ranges {
    # Name the ring's enable NAND and its ring input
    variable enable {sg13g2_nand2_2 A}

    # Bound a stage's driver resistance, in kohm, to size the chain's window
    # The weakest ring arc, sg13g2_nor2_1 rising at slow_1p08V_125C, is about 13 kohm. A
    # slower stage leaves a measure unmet and stops the step.
    variable drive_bound 20.0

    # Set the margin on the largest far-end slew, the smallest slew and the chain's input slew
    variable margin 1.2
    variable least_slew 0.005
    variable input_slew 0.05

    # Set the starting grid's points a decade
    variable start_points 2
}

# Find the shuttle's loads and slews at the current corner
# For every cell, every arc and side state, and every structure, a chain cut from the
# ring (the enable NAND, three stages of the cell, the NAND again and one more stage of
# the cell, each driving the structure's full RC) gives the far-end slew into each stage.
# A cell's slews run from least_slew to margin times the largest far-end slew of any
# driver that feeds it; the enable NAND is fed by every cell (design review RV-4). Its
# loads run from the smallest input capacitance of any ring cell to the largest wire
# plus the largest input it drives.
proc ::broscil::shuttle_ranges {args} {
    lassign [parse_args shuttle_ranges $args {-spef -cells -run -workers} {}] options positional
    require_keys shuttle_ranges $options {-spef -cells -run}
    if {[llength $positional]} {
        fail "shuttle_ranges: unexpected arguments '$positional'"
    }
    set corner [current_corner]
    set corner_name [dict get $corner name]
    set names [dict get $options -cells]
    set run [dict get $options -run]
    set workers [expr {[dict exists $options -workers] ? [dict get $options -workers] : [jobs::cores]}]
    set label "ranges $corner_name"
    lassign $ranges::enable nand nand_pin
    if {$nand ni $names} {
        fail "shuttle_ranges: the enable NAND $nand must be among the cells"
    }

    # Read the wires
    set wires [ranges::wires [dict get $options -spef]]

    # Measure every input's capacitance
    set pins [ranges::pin_capacitance $names $corner $run $workers $label]

    # Run the chains
    set jobs {}
    set plan {}
    foreach name $names {
        foreach arc [cell_arcs $name] {
            dict set arc cell $name
            foreach case [char::cases $arc] {
                dict for {structure wire} $wires {
                    lassign [ranges::chain_deck $case $structure $wire $corner] deck measures
                    set job [jobs::prepare $run $deck $measures]
                    lappend jobs $job
                    lappend plan [list $case $structure [dict get $job key]]
                }
            }
        }
    }
    set results [jobs::run $jobs -workers $workers -label "$label chains"]

    # Collect the far-end slews
    # Each structure keeps, for each cell fed, the largest slew and the driver that gave it.
    set nand_case [ranges::enable_case]
    set worst [dict create]
    foreach entry $plan {
        lassign $entry case structure key
        set slews [ranges::far_end_slews [dict get $results $key] "[dict get $case cell] [dict get $case related] side {[dict get $case side]} on $structure"]
        lassign $slews into_first into_second into_third into_enable into_last
        foreach {driver load slew} [list $nand_case [dict get $case cell] [expr {max($into_first, $into_last)}] \
                $case [dict get $case cell] [expr {max($into_second, $into_third)}] $case $nand $into_enable] {
            set key [list $structure $load]
            if {![dict exists $worst $key] || $slew > [lindex [dict get $worst $key] end]} {
                dict set worst $key [list $structure [dict get $driver cell] [dict get $driver related] \
                    [dict get $driver side] $load $slew]
            }
        }
    }
    set far_ends [dict values $worst]
    set ranges [ranges::from_chains $names $wires $pins $far_ends]
    return [dict create corner $corner_name cells $ranges wires [dict map {structure wire} $wires {dict get $wire capacitance}] \
        pins $pins far_ends $far_ends runs [llength $jobs]]
}

# Read each structure's wire from its SPEF
# Capacitance in pF and Elmore delay in ns; structure 0 has no wire.
proc ::broscil::ranges::wires {folder} {
    set wires [dict create]
    foreach entry [::broscil::structure::all] {
        set name [dict get $entry name]
        set wire [::broscil::extract::wire $name [file dirname $folder] 1 shuttle_ranges]
        dict set wires $name [dict create net [dict get $wire net] direct [dict get $wire direct] \
            capacitance [expr {1e-3 * [dict get $wire capacitance]}] elmore [dict get $wire elmore]]
    }
    return $wires
}

# Measure every input's capacitance as the characteriser does
# Returns each cell's pins with their rise and fall capacitance in pF, the figures the
# Liberty writes, so the load index covers every load that OpenSTA looks up.
proc ::broscil::ranges::pin_capacitance {names corner run workers label} {
    set arcs {}
    foreach name $names {
        foreach arc [::broscil::cell_arcs $name] {
            dict set arc cell $name
            lappend arcs $arc
        }
    }
    set pins [::broscil::char::capacitance $arcs $corner $run $workers $label]
    return [dict map {cell cell_pins} $pins {
        dict map {pin figures} $cell_pins {
            dict create rise [dict get $figures rise] fall [dict get $figures fall]
        }
    }]
}

# Return the enable NAND's case
proc ::broscil::ranges::enable_case {} {
    variable enable
    lassign $enable nand nand_pin
    set arc [::broscil::netlist::arc_of $nand $nand_pin]
    dict set arc cell $nand
    return [lindex [::broscil::char::cases $arc] 0]
}

# Write one stage of the chain
proc ::broscil::ranges::stage {instance case input output} {
    set cell_name [dict get $case cell]
    set nodes [dict create [dict get $case related] $input [dict get $case output] $output VDD VDD VSS VSS]
    foreach {pin value} [dict get $case side] {
        dict set nodes $pin [expr {$value ? "VDD" : "VSS"}]
    }
    return "$instance [join [::broscil::netlist::port_nodes $cell_name $nodes]] $cell_name"
}

# Build one chain deck
# Returns the deck and its measure names: the 20 and 80 % times of both edges at each far end.
proc ::broscil::ranges::chain_deck {case structure wire corner} {
    variable drive_bound
    variable input_slew
    set nand_case [enable_case]
    set vdd [dict get $corner voltage]
    set shape [::broscil::driver_waveform]

    # Write the wire
    # A zero-volt source joins the network's load node to the subcircuit's far port.
    if {[dict get $wire direct]} {
        set wire_text "vshort drive far 0"
    } else {
        set net [dict get $wire net]
        set load_pin [lindex [dict keys [dict get $net pins]] 1]
        lassign [::broscil::netlist::network_load $net [dict create $load_pin 0.0]] text load_nodes
        set lines [lsearch -all -inline -not -glob [split $text \n] cpin_*]
        lappend lines "vfar [dict get $load_nodes $load_pin] far 0"
        set wire_text [join $lines \n]
    }

    # Size the window
    # Six stages, each given five time constants of the bounding driver into the wire and
    # an input, and the wire's Elmore delay.
    set stage_time [expr {max(0.2, 5.0 * ($drive_bound * ([dict get $wire capacitance] + 0.01) + [dict get $wire elmore]))}]
    set edge [::broscil::waveform::duration $shape $input_slew rise]
    set t0 0.02
    set t1 [expr {$t0 + $edge + 6.0 * $stage_time}]
    set tstop [expr {$t1 + $edge + 6.0 * $stage_time}]
    set step [expr {$stage_time / 200.0}]

    # Chain the stages
    # The first NAND is driven by a ramp; the second, by a stage of the cell, as in the
    # ring, and its far end feeds a last stage of the cell.
    set stages [list [stage xenable $nand_case in near_0] "xwire_0 near_0 far_0 wire"]
    foreach position {1 2 3} {
        set previous [expr {$position - 1}]
        lappend stages [stage xstage_$position $case far_$previous near_$position]
        lappend stages "xwire_$position near_$position far_$position wire"
    }
    lappend stages [stage xreturn $nand_case far_3 near_4] "xwire_4 near_4 far_4 wire"
    lappend stages [stage xlast $case far_4 near_5]

    # Measure both edges at each far end
    set measures {}
    set lines {}
    foreach position {0 1 2 3 4} {
        foreach direction {rise fall} {
            foreach threshold {lower upper} {
                set level [format %.6g [expr {[::broscil::get_var slew_${threshold}_$direction] * $vdd}]]
                set name far_${position}_${direction}_$threshold
                lappend lines ".meas tran $name when v(far_$position)=$level $direction=1"
                lappend measures $name
            }
        }
    }

    set netlists [list [dict get [::broscil::cell [dict get $nand_case cell]] netlist_text]]
    if {[dict get $case cell] ne [dict get $nand_case cell]} {
        lappend netlists [dict get [::broscil::cell [dict get $case cell]] netlist_text]
    }
    set mapping [dict create CELL [dict get $case cell] RELATED [dict get $case related] \
        OUTPUT [dict get $case output] SIDE [expr {[llength [dict get $case side]] ? [dict get $case side] : "none"}] \
        STRUCTURE $structure PROCESS [dict get $corner process] TEMPERATURE [dict get $corner temperature] \
        NETLISTS [join $netlists \n] WIRE $wire_text VDD $vdd WAVEFORM [dict get $shape name] \
        SLEW [::broscil::decks::seconds $input_slew] T0 [::broscil::decks::seconds $t0] T1 [::broscil::decks::seconds $t1] \
        SOURCE [::broscil::waveform::pwl $shape $input_slew [list $t0 rise $t1 fall] $vdd] \
        STAGES [join $stages \n] STEP [::broscil::decks::seconds $step] TSTOP [::broscil::decks::seconds $tstop] \
        MEASURES [join $lines \n]]
    return [list [::broscil::decks::fill library/ranges.sp $mapping] $measures]
}

# Turn a chain's crossings into far-end slews
# Returns the larger of the rising and falling slew at each of the five far ends, in ns,
# first to last.
proc ::broscil::ranges::far_end_slews {values where} {
    set slews {}
    foreach position {0 1 2 3 4} {
        set largest 0.0
        foreach direction {rise fall} {
            foreach threshold {lower upper} {
                set name far_${position}_${direction}_$threshold
                if {![dict exists $values $name] || ![::broscil::is_number [dict get $values $name]]} {
                    ::broscil::fail "shuttle_ranges: chain $where has no number for $name" RANGES
                }
                set time($threshold) [dict get $values $name]
            }
            set slew [expr {($direction eq "rise" ? $time(upper) - $time(lower) : $time(lower) - $time(upper)) * 1e9}]
            if {$slew <= 0} {
                ::broscil::fail "shuttle_ranges: chain $where has a $direction slew of $slew ns at far end $position" RANGES
            }
            set largest [expr {max($largest, $slew)}]
        }
        lappend slews $largest
    }
    return $slews
}

# Turn the chains into each cell's ranges
# Far ends are structure, driver, its related pin and side, the cell fed and the slew.
# Loads and slews in pF and ns.
proc ::broscil::ranges::from_chains {names wires pins far_ends} {
    variable enable
    variable margin
    variable least_slew
    lassign $enable nand

    # Gather the inputs' capacitance
    set all_pins {}
    foreach name $names {
        if {![dict exists $pins $name]} {
            ::broscil::fail "shuttle_ranges: no input capacitance of $name" RANGES
        }
        set own($name) {}
        dict for {pin figures} [dict get $pins $name] {
            lappend own($name) [dict get $figures rise] [dict get $figures fall]
        }
        lappend all_pins {*}$own($name)
    }
    set least_pin [tcl::mathfunc::min {*}$all_pins]
    set wire_most [tcl::mathfunc::max {*}[lmap {structure wire} $wires {dict get $wire capacitance}]]

    # Gather the slews into each cell
    foreach name $names {
        set into($name) {}
    }
    foreach entry $far_ends {
        lassign $entry structure driver related side load slew
        if {$slew < $least_slew} {
            ::broscil::fail "shuttle_ranges: $driver on $structure gives $load a slew of [format %.4g $slew] ns, below the smallest index $least_slew ns" RANGES
        }
        lappend into($load) $slew
    }

    # Size each cell's axes
    # The smallest load is rounded down to 0.1 fF, the largest load and slew up to four digits.
    set ranges [dict create]
    foreach name $names {
        set driven [expr {$name eq $nand ? $all_pins : [concat $own($name) $own($nand)]}]
        set load_first [format %.6g [expr {floor($least_pin * 1e4 + 1e-6) / 1e4}]]
        set load_last [round_up [expr {$wire_most + [tcl::mathfunc::max {*}$driven]}]]
        if {[llength $into($name)] == 0} {
            ::broscil::fail "shuttle_ranges: no chain feeds $name" RANGES
        }
        set slew_last [round_up [expr {$margin * [tcl::mathfunc::max {*}$into($name)]}]]
        dict set ranges $name [dict create loads [list $load_first $load_last] slews [list $least_slew $slew_last]]
    }
    return $ranges
}

# Round a positive value up to four significant digits
proc ::broscil::ranges::round_up {value} {
    set scale [expr {10.0 ** (3 - int(floor(log10($value))))}]
    return [format %.6g [expr {ceil($value * $scale - 1e-9) / $scale}]]
}

# Lay a starting grid over a range
# Log spaced at start_points a decade, at least three points; the ends are kept as given
# and interior points rounded to four digits.
proc ::broscil::range_grid {first last} {
    if {![is_number $first] || ![is_number $last] || $first <= 0 || $last <= $first} {
        fail "range_grid: the range $first to $last must be positive and rising" RANGES
    }
    set decades [expr {log10($last / double($first))}]
    set intervals [expr {max(2, int(ceil($ranges::start_points * $decades - 1e-9)))}]
    set index [list $first]
    for {set i 1} {$i < $intervals} {incr i} {
        lappend index [format %.4g [expr {$first * (double($last) / $first) ** (double($i) / $intervals)}]]
    }
    lappend index $last
    return $index
}

# Write a corner's ranges
proc ::broscil::write_ranges {args} {
    lassign [parse_args write_ranges $args {-ranges -command} {}] options positional
    if {[llength $positional] != 1 || ![dict exists $options -ranges] || ![dict exists $options -command]} {
        fail "write_ranges: give -ranges DICT -command TEXT FILE"
    }
    set data [dict get $options -ranges]
    set corner [dict get $data corner]
    set lines [list "# Shuttle ranges of corner $corner: wire capacitance (pF), far-end slews (ns) and axes" \
        "# Generated by '[dict get $options -command]' from [dict get $data runs] chain runs; do not edit." ""]
    dict for {structure capacitance} [dict get $data wires] {
        lappend lines "set_wire $corner $structure [format %.6g $capacitance]"
    }
    foreach entry [dict get $data far_ends] {
        lassign $entry structure driver related side load slew
        lappend lines "set_far_end $corner $structure $driver $related {$side} $load [format %.6g $slew]"
    }
    dict for {cell range} [dict get $data cells] {
        lappend lines "set_range $corner $cell -loads {[dict get $range loads]} -slews {[dict get $range slews]}"
    }
    write_text [lindex $positional 0] [join $lines \n]\n
    return [lindex $positional 0]
}

# Read a corner's ranges
# Returns wires, far ends (structure, driver, related pin, side, load cell, slew) and axes.
proc ::broscil::read_ranges {path} {
    set text [read_text $path]
    set data [dict create wires {} far_ends {} cells {} corner ""]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        set where "$path line $number"
        if {[regexp {^set_wire\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> corner structure value]} {
            if {![is_number $value] || $value < 0} {
                fail "read_ranges: $where has '$value', not a capacitance of zero or more" RANGES
            }
            dict set data wires $structure $value
        } elseif {[regexp {^set_far_end\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\{([^\}]*)\}\s+(\S+)\s+(\S+)\s*$} $line -> corner structure cell related side load value]} {
            ranges::check_value $where $value
            dict lappend data far_ends [list $structure $cell $related $side $load $value]
        } elseif {[regexp {^set_range\s+(\S+)\s+(\S+)\s+-loads\s+\{(\S+) (\S+)\}\s+-slews\s+\{(\S+) (\S+)\}\s*$} $line -> corner cell load_first load_last slew_first slew_last]} {
            foreach value [list $load_first $load_last $slew_first $slew_last] {
                ranges::check_value $where $value
            }
            dict set data cells $cell [dict create loads [list $load_first $load_last] slews [list $slew_first $slew_last]]
        } else {
            fail "read_ranges: $where is not a ranges line: '$line'" RANGES
        }
        if {[dict get $data corner] ne "" && [dict get $data corner] ne $corner} {
            fail "read_ranges: $where names corner $corner in a file of [dict get $data corner]" RANGES
        }
        dict set data corner $corner
    }
    foreach key {wires far_ends cells} {
        if {[llength [dict get $data $key]] == 0} {
            fail "read_ranges: $path holds no [dict get {wires wire far_ends far-end cells range} $key] line" RANGES
        }
    }
    return $data
}

# Refuse a value that is not a positive number
proc ::broscil::ranges::check_value {where value} {
    if {![::broscil::is_number $value] || $value <= 0} {
        ::broscil::fail "read_ranges: $where has '$value', not a positive number" RANGES
    }
}

# Check that every shuttle load and slew lies inside the tables
# Reads a corner's ranges, its grids and the input capacitance of each cell (cell, pin,
# then rise and fall in pF). Every far-end slew must lie inside index_1 of every grid of
# the cell it feeds, and every wire plus each input its driver can feed inside index_2 of
# every grid of the driver (design review DR-2). Returns the misses, one line each.
proc ::broscil::check_ranges {ranges grids pins} {
    variable ::broscil::ranges::enable
    lassign $enable nand
    set corner [dict get $ranges corner]
    set misses {}

    # Gather each cell's grids
    set cells {}
    dict for {id grid} $grids {
        lassign $id grid_corner cell
        if {$grid_corner eq $corner} {
            dict lappend cells $cell [list $id $grid]
        }
    }
    dict for {cell range} [dict get $ranges cells] {
        if {![dict exists $cells $cell]} {
            lappend misses "$cell has a range at $corner but no grid"
        }
        if {![dict exists $pins $cell]} {
            lappend misses "$cell has no input capacitance at $corner"
        }
    }
    if {[llength $misses]} {
        return $misses
    }

    # Check every slew
    foreach entry [dict get $ranges far_ends] {
        lassign $entry structure driver related side load slew
        if {![dict exists $cells $load]} {
            lappend misses "$driver feeds $load on $structure, which has no grid at $corner"
            continue
        }
        foreach pair [dict get $cells $load] {
            lassign $pair id grid
            set index [dict get $grid index_1]
            if {$slew < [lindex $index 0] || $slew > [lindex $index end]} {
                lappend misses "[join $id /]: $driver $related {$side} on $structure gives a slew of $slew ns, outside [lindex $index 0] to [lindex $index end] ns"
            }
        }
    }

    # Check every load
    dict for {cell pairs} $cells {
        set fed [expr {$cell eq $nand ? [dict keys $cells] : [lsort -unique [list $cell $nand]]}]
        set inputs {}
        foreach load $fed {
            if {![dict exists $pins $load]} {
                continue
            }
            dict for {pin edges} [dict get $pins $load] {
                lappend inputs {*}[dict values $edges]
            }
        }
        dict for {structure wire} [dict get $ranges wires] {
            foreach input [list [tcl::mathfunc::min {*}$inputs] [tcl::mathfunc::max {*}$inputs]] {
                set load [expr {$wire + $input}]
                foreach pair $pairs {
                    lassign $pair id grid
                    set index [dict get $grid index_2]
                    if {$load < [lindex $index 0] || $load > [lindex $index end]} {
                        lappend misses "[join $id /]: $structure with an input of $input pF is a load of [format %.6g $load] pF, outside [lindex $index 0] to [lindex $index end] pF"
                    }
                }
            }
        }
    }
    return $misses
}

# Read the input capacitance of cells from a Liberty
# Returns each cell's input pins with their rise and fall capacitance in pF.
proc ::broscil::liberty_inputs {path cells} {
    set library [libread::read $path]
    set pins [dict create]
    foreach cell $cells {
        set groups [libread::children $library cell $cell]
        if {[llength $groups] != 1} {
            fail "liberty_inputs: $path has [llength $groups] cells named $cell" RANGES
        }
        foreach pin [libread::children [lindex $groups 0] pin] {
            set attributes [lindex $pin 2]
            if {![dict exists $attributes direction] || [join [dict get $attributes direction]] ne "input"} {
                continue
            }
            foreach edge {rise fall} {
                if {![dict exists $attributes ${edge}_capacitance]} {
                    fail "liberty_inputs: $cell pin [lindex $pin 1] in $path has no ${edge}_capacitance" RANGES
                }
                set value [join [dict get $attributes ${edge}_capacitance]]
                if {![is_number $value] || $value <= 0} {
                    fail "liberty_inputs: $cell pin [lindex $pin 1] in $path has ${edge}_capacitance '$value'" RANGES
                }
                dict set pins $cell [lindex $pin 1] $edge $value
            }
        }
        if {![dict exists $pins $cell]} {
            fail "liberty_inputs: $cell in $path has no input pin" RANGES
        }
    }
    return $pins
}

# namespace ::broscil
