# Drawing, checking and extracting the structures

namespace eval ::broscil {
    namespace export write_structures check_structures extract_structures check_sizing driver_resistance
}

namespace eval ::broscil::extract {
    # Sizing limits of the shuttle (design review DR-2)
    variable largest_capacitance 1500.0
    variable ratio_low 0.02
    variable ratio_high 1.0

    # Magic's layer names and the area and fringe rates read from its rules
    variable magic_layers {Metal1 {allm1 metal1} Metal2 {allm2 metal2} Metal3 {allm3 metal3}}
    variable rates
    array set rates {}
}

# Run a tool in its folder
# The command line and the time taken are printed; a failure shows the log's last lines.
proc ::broscil::extract::run_tool {folder label command} {
    set folder [file normalize $folder]
    file mkdir $folder
    set log [file join $folder $label.log]
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command > $log 2>@1} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        set tail [join [lrange [split [::broscil::read_text $log] \n] end-12 end] \n]
        ::broscil::fail "$label failed in $folder ($message):\n$tail" TOOL
    }
    ::broscil::say "$label: [format %.1f $seconds] s, log $log"
    return $log
}

# Write the structure list and draw it
# The list is what layout/structures.py reads; the GDS holds one cell a structure.
proc ::broscil::write_structures {folder} {
    set structures [structure::all]
    if {[llength $structures] == 0} {
        fail "write_structures: no structure is defined"
    }
    file mkdir $folder
    set list [file normalize [file join $folder shuttle.txt]]
    set gds [file normalize [file join $folder shuttle.gds]]
    write_text $list [extract::list_text $structures]
    set script [file join $::broscil::root layout structures.py]
    extract::run_tool [file join $folder draw] draw [list [extract::python] $script draw $list $gds]
    say "write_structures: [llength $structures] structures in $list and $gds"
    return [dict create list $list gds $gds]
}

# Return the Python that has the klayout module
proc ::broscil::extract::python {} {
    if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
        ::broscil::fail "PYTHON_EXE does not name a Python with the klayout module" TOOL
    }
    return $::env(PYTHON_EXE)
}

# Write the structure list text
proc ::broscil::extract::list_text {structures} {
    set stack [::broscil::kit_stack]
    set lines [list "# Structure list written by write_structures; layout/structures.py reads it" "dbu 0.001"]
    dict for {layer numbers} $::broscil::structure::gds {
        set sheet [dict get [::broscil::itf::conductor $stack $layer] sheet]
        lappend lines "layer $layer $numbers $sheet"
    }

    # Give each via its resistance times its area, as KLayout's pex takes it
    dict for {name data} $::broscil::structure::vias {
        lassign $data number datatype bottom top
        if {![dict exists $stack vias $name]} {
            ::broscil::fail "the kit's ITF has no via $name" TOOL
        }
        set via [dict get $stack vias $name]
        if {[dict get $via from] ne $bottom || [dict get $via to] ne $top} {
            ::broscil::fail "the kit's ITF joins [dict get $via from] and [dict get $via to] by $name, not $bottom and $top" TOOL
        }
        lappend lines "via $name $number $datatype $bottom $top [expr {[dict get $via resistance] * [dict get $via area]}]"
    }
    foreach entry $structures {
        set geometry [dict get $entry geometry]
        if {[dict get $entry family] eq "none"} {
            continue
        }
        set layer [dict get $entry layer]
        lappend lines "structure [dict get $entry name] $layer"
        foreach rectangle [dict get $geometry signal] {
            lappend lines "shape $layer signal [microns $rectangle]"
        }
        set plane [dict get $geometry plane]
        dict for {net rectangles} [dict get $geometry ground] {
            set ground_layer [expr {$plane ne "" && $net eq [dict get $plane net] ? [dict get $plane layer] : $layer}]
            foreach rectangle $rectangles {
                lappend lines "shape $ground_layer $net [microns $rectangle]"
            }
        }

        # Draw the via stacks and place the pins
        foreach shape [dict get $geometry stacks] {
            lappend lines "shape [lindex $shape 0] signal [microns [lindex $shape 1]]"
        }
        dict for {pin data} [dict get $geometry pins] {
            lappend lines "pin $pin [dict get $data layer] [microns [dict get $data rectangle]]"
            lappend lines "port $pin [dict get $data layer] [microns [dict get $data port]]"
        }
        foreach cut [dict get $geometry cuts] {
            lappend lines "cut [microns $cut]"
        }

        # Mesh pieces that are not plain strips finely
        # An eighth of the width a side resolves a corner to 0.05 %; a plate's wide pieces take
        # a thousandth of their area, since their spreading resistance is not used (DR-9).
        set width [dict get $geometry width]
        lappend lines "mesh [expr {($width / 8.0) ** 2}] 1000"
        lappend lines end
    }
    return [join $lines \n]\n
}

# Format coordinates to the database unit
proc ::broscil::extract::microns {values} {
    return [lmap value $values {format %.3f $value}]
}

# Check every structure with the kit's DRC deck
# Density is a chip rule met by fill, so the deck runs with --no_density. Its
# --density_thr switch also sets the threads of the main deck: with a thread a CPU, KLayout
# 0.30 once crashed (signal 11) and once hung in it, so it runs on one thread, which took
# the same 23 s on the shuttle.
proc ::broscil::check_structures {args} {
    lassign [parse_args check_structures $args {-gds} {}] options positional
    if {[llength $positional] != 1 || ![dict exists $options -gds]} {
        fail "check_structures: give -gds FILE and one run folder"
    }
    set gds [file normalize [dict get $options -gds]]
    set folder [file normalize [file join [lindex $positional 0] drc]]
    if {![file readable $gds]} {
        fail "check_structures: cannot read $gds"
    }
    file delete -force $folder
    set deck [kit_file drc]
    set command [list [extract::python] $deck --path=$gds --topcell=shuttle --run_dir=$folder --no_density --mp=1 --density_thr=1]
    set log [file join $folder drc.log]
    file mkdir $folder
    say "check_structures: the kit's DRC deck on $gds"
    set started [clock milliseconds]
    catch {exec {*}$command > $log 2>@1}
    set databases [glob -nocomplain -directory $folder *_full.lyrdb]
    if {[llength $databases] != 1} {
        fail "check_structures: the DRC run left no result database in $folder; see $log" TOOL
    }
    set text [read_text $log]
    if {![regexp {Total DRC Run time} $text]} {
        fail "check_structures: the DRC run did not finish; see $log" TOOL
    }
    set main [glob -nocomplain -directory $folder *_main.log]
    if {[llength $main] != 1} {
        fail "check_structures: the DRC run left no main log in $folder" TOOL
    }
    set rules [regexp -all {Executing rule} [read_text [lindex $main 0]]]
    if {$rules == 0} {
        fail "check_structures: the DRC run executed no rule; see $log" TOOL
    }
    set violations [extract::read_lyrdb [lindex $databases 0]]
    set total 0
    dict for {cell rules} $violations {
        dict for {rule count} $rules {
            incr total $count
        }
    }
    say "check_structures: $total violations in [dict size $violations] cells, [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return [dict create database [lindex $databases 0] log $log violations $violations rules $rules]
}

# Read a KLayout report database
# Returns a dict of cell to a dict of rule to count.
proc ::broscil::extract::read_lyrdb {path} {
    set text [::broscil::read_text $path]
    if {![string match *<report-database>* $text]} {
        ::broscil::fail "$path is not a KLayout report database" TOOL
    }
    set violations [dict create]
    foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']*)'?</category>} $body -> rule] || ![regexp {<cell>([^<]*)</cell>} $body -> cell]} {
            ::broscil::fail "$path has an item without a rule or a cell" TOOL
        }
        dict update violations $cell rules {
            dict incr rules $rule
        }
    }
    return $violations
}

# Extract every structure
# Resistance from KLayout's pex on the GDS; capacitance from Magic twice: with the fitted
# sidewall rules of -tech (the extraction of record, spread over the resistor nodes and
# written as SPEF, one a structure, each read back and by OpenSTA) and with the kit's
# rules (kit_capacitance, a comparison).
proc ::broscil::extract_structures {args} {
    lassign [parse_args extract_structures $args {-list -gds -liberty -driver -load -tech} {}] options positional
    foreach key {-list -gds -liberty -driver -load -tech} {
        if {![dict exists $options $key]} {
            fail "extract_structures: $key is needed"
        }
    }
    if {[llength $positional] != 1} {
        fail "extract_structures: give one run folder"
    }
    set folder [file normalize [lindex $positional 0]]
    set list [file normalize [dict get $options -list]]
    set gds [file normalize [dict get $options -gds]]
    set liberty [file normalize [dict get $options -liberty]]
    set structures [structure::all]

    # Extract resistance and capacitance
    set pex [file join $folder pex]
    file delete -force $pex
    file mkdir $pex
    extract::run_tool $pex resistance [list [extract::python] [file join $::broscil::root layout structures.py] resistance $list $gds $pex]
    set capacitance [extract::magic [file join $folder magic] $gds $structures [dict get $options -tech]]
    set kit_capacitance [extract::magic [file join $folder magic-kit] $gds $structures ""]

    # Build and write each net
    set results [dict create]
    set spef_folder [file join $folder spef]
    file mkdir $spef_folder
    foreach entry $structures {
        set name [dict get $entry name]
        if {[dict get $entry family] eq "none"} {
            set net [extract::direct_net [dict get $options -driver] [dict get $options -load]]
            set figures [dict create sections 0 resistance 0.0 capacitance 0.0 elmore 0.0 kit_capacitance 0.0]
        } else {
            set fine [extract::read_network [file join $pex $name.rnet]]
            if {![dict exists $capacitance $name]} {
                fail "extract_structures: Magic gave no capacitance for $name"
            }
            set total [dict get $capacitance $name]
            if {$total > $extract::largest_capacitance} {
                fail "extract_structures: $name has [format %.1f $total] fF, above the $extract::largest_capacitance fF limit of a structure (DR-2)"
            }
            set weights [extract::weights [dict get $entry layer] $fine]
            set coarse [extract::coarsen $fine $weights [dict get $entry sections]]
            extract::check_sections $name [llength [dict get $coarse resistors]]
            set net [extract::spef_net $coarse $total [dict get $options -driver] [dict get $options -load]]
            set figures [extract::figures $net]
            dict set figures kit_capacitance [dict get $kit_capacitance $name]
        }

        # Write the SPEF, read it back and read it in OpenSTA
        set spef [file join $spef_folder $name.spef]
        set nets [concat [list $net] [spef::port_nets -driver [dict get $options -driver] -load [dict get $options -load]]]
        write_spef $spef -design $name $nets
        set back [dict get [read_spef $spef] nets [dict get $net name]]
        extract::same_net $net $back $spef
        set verilog [file join $spef_folder $name.v]
        spef::verilog $verilog -design $name -driver [dict get $options -driver] -load [dict get $options -load]
        spef::sta_check $liberty $verilog $spef $name [file join $folder sta $name]
        dict set figures spef $spef
        dict set results $name $figures
    }
    say "extract_structures: [dict size $results] SPEF files in $spef_folder, each read by OpenSTA"
    return $results
}

# Check a net's section count (design review DR-5)
proc ::broscil::extract::check_sections {name count} {
    if {$count < 10 || $count > 200} {
        ::broscil::fail "extract_structures: $name comes to $count sections; a net has 10 to 200"
    }
    return $count
}

# Extract capacitance with Magic
# One Magic run extracts every cell; coupling to grounded neighbours and planes is ground.
# A technology file replaces the kit's when given.
proc ::broscil::extract::magic {magic gds structures tech} {
    if {$tech ne "" && ![file readable $tech]} {
        ::broscil::fail "extract_structures: cannot read the Magic technology $tech"
    }
    file delete -force $magic
    file mkdir $magic
    set names {}
    foreach entry $structures {
        if {[dict get $entry family] ne "none"} {
            lappend names [dict get $entry name]
        }
    }
    set script [file join $magic capacitance.tcl]
    ::broscil::write_text $script [join [list \
        "# Magic capacitance extraction, written by extract_structures" \
        "set gds_file [list $gds]" \
        "set tech_file [list [expr {$tech eq "" ? "" : [file normalize $tech]}]]" \
        "set cells [list $names]" \
        "source [list [file join $::broscil::root layout capacitance.tcl]]" ""] \n]
    run_tool $magic magic [list magic -dnull -noconsole -rcfile [::broscil::kit_file magicrc] $script]
    set capacitance [dict create]
    foreach name $names {
        dict set capacitance $name [read_magic [file join $magic $name.spice]]
    }
    return $capacitance
}

# Read a Magic netlist's capacitance to the signal net
# The signal net carries the labels drive and load; every other node is ground. A netlist in
# which drive and load are separate nodes, or that holds a device, is refused.
proc ::broscil::extract::read_magic {path} {
    if {![file readable $path]} {
        ::broscil::fail "Magic wrote no netlist $path" TOOL
    }
    set scale {a 1e-3 f 1.0 p 1e3 n 1e6}
    set total 0.0
    set seen {}
    set number 0
    foreach line [split [::broscil::read_text $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*" || [string match -nocase .end $text]} {
            continue
        }
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afpn])?F?$} $text -> a b value unit]} {
            ::broscil::fail "$path line $number is not a capacitor: $text" TOOL
        }
        if {![::broscil::is_number $value] || $value < 0} {
            ::broscil::fail "$path line $number has a capacitance of '$value'" TOOL
        }
        set femtofarads [expr {$value * ($unit eq "" ? 1e15 : [dict get $scale $unit])}]
        set ends [lmap node [list $a $b] {expr {$node in {drive load}}}]
        foreach node [list $a $b] {
            if {$node in {drive load} && $node ni $seen} {
                lappend seen $node
            }
        }
        if {[lindex $ends 0] && [lindex $ends 1]} {
            ::broscil::fail "$path line $number joins drive and load by a capacitor: the signal is open" TOOL
        }
        if {[lindex $ends 0] || [lindex $ends 1]} {
            set total [expr {$total + $femtofarads}]
        }
    }
    if {[llength $seen] != 1} {
        ::broscil::fail "$path names the signal [expr {[llength $seen] ? [join $seen { and }] : {by no label}}]; one net labelled drive and load was expected" TOOL
    }
    if {$total <= 0} {
        ::broscil::fail "$path gives the signal no capacitance" TOOL
    }
    return $total
}

# Read a fine resistor network
# Returns pieces (area, edge length and ports) and resistors.
proc ::broscil::extract::read_network {path} {
    if {![file readable $path]} {
        ::broscil::fail "no resistor network $path" TOOL
    }
    set pieces {}
    set resistors {}
    set number 0
    foreach line [split [::broscil::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        switch -- [lindex $words 0] {
            piece {
                lassign $words - id area edge
                set ports [lrange $words 4 end]
                if {![::broscil::is_number $area] || ![::broscil::is_number $edge] || [llength $ports] == 0} {
                    ::broscil::fail "$path line $number is a garbled piece: $line" TOOL
                }
                lappend pieces [dict create area $area edge $edge ports $ports]
            }
            res {
                lassign $words - a b value
                if {[llength $words] != 4 || ![::broscil::is_number $value] || $value <= 0} {
                    ::broscil::fail "$path line $number is a garbled resistor: $line" TOOL
                }
                lappend resistors [list $a $b $value]
            }
            default {
                ::broscil::fail "$path line $number cannot be read: $line" TOOL
            }
        }
    }
    if {[llength $resistors] == 0} {
        ::broscil::fail "$path holds no resistor" TOOL
    }
    return [dict create pieces $pieces resistors $resistors]
}

# Weigh each node by the metal it stands for
# A piece's area and edge length, at the kit's area and fringe capacitance to the
# substrate, split equally among the piece's ports.
proc ::broscil::extract::weights {layer fine} {
    lassign [rates $layer] area_rate edge_rate
    set weights [dict create]
    foreach piece [dict get $fine pieces] {
        set weight [expr {$area_rate * [dict get $piece area] + $edge_rate * [dict get $piece edge]}]
        set ports [dict get $piece ports]
        foreach port $ports {
            dict set weights $port [expr {([dict exists $weights $port] ? [dict get $weights $port] : 0.0) + $weight / [llength $ports]}]
        }
    }
    return $weights
}

# Read a layer's area and fringe rates from the kit's Magic rules
# Rates are read once a rules file and layer, and kept for the process.
proc ::broscil::extract::rates {layer} {
    variable rates
    set key [list [::broscil::kit_file magic_extract] $layer]
    if {[info exists rates($key)]} {
        return $rates($key)
    }
    set types [magic_types $layer]
    set rates($key) [list [lindex [magic_rule [concat defaultareacap $types] 1] 0] \
        [lindex [magic_rule [concat defaultperimeter $types] 1] 0]]
    return $rates($key)
}

# Return Magic's types and plane of a layer
proc ::broscil::extract::magic_types {layer} {
    variable magic_layers
    if {![dict exists $magic_layers $layer]} {
        ::broscil::fail "no Magic layer for $layer" TOOL
    }
    return [dict get $magic_layers $layer]
}

# Read one of Magic's rules
# The words name the rule, its layer types and planes; the numbers after them are
# returned. The rules file is the kit's unless given.
proc ::broscil::extract::magic_rule {words count {path ""}} {
    if {$path eq ""} {
        set path [::broscil::kit_file magic_extract]
    }
    set text [::broscil::read_text $path]
    set pattern "^\\s*[join $words {\s+}][string repeat {\s+(\S+)} $count]"
    set values [lrange [regexp -line -inline $pattern $text] 1 end]
    if {[llength $values] != $count || [llength [lmap value $values {expr {[::broscil::is_number $value] ? $value : [continue]}}]] != $count} {
        ::broscil::fail "the kit's Magic rules give no [lindex $words 0] rule for [join [lrange $words 1 end]]" TOOL
    }
    return $values
}

# Merge the fine network to the section count
# Nodes of degree two in a chain are removed, keeping every k-th; each removed node's
# weight goes to the two kept ends in proportion to its resistive position, which keeps
# the Elmore delay of a chain. Pins, branch points and ends are always kept.
proc ::broscil::extract::coarsen {fine weights sections} {
    set resistors [dict create]
    set neighbours [dict create]
    foreach resistor [dict get $fine resistors] {
        lassign $resistor a b value
        if {$a eq $b} {
            ::broscil::fail "a resistor joins node $a to itself" TOOL
        }
        set key [lsort [list $a $b]]
        if {[dict exists $resistors $key]} {
            set old [dict get $resistors $key]
            dict set resistors $key [expr {$old * $value / ($old + $value)}]
        } else {
            dict set resistors $key $value
            dict lappend neighbours $a $b
            dict lappend neighbours $b $a
        }
    }
    foreach node [dict keys $weights] {
        if {![dict exists $neighbours $node]} {
            ::broscil::fail "node $node has metal but no resistor" TOOL
        }
    }
    foreach pin {drive load} {
        if {![dict exists $neighbours $pin]} {
            ::broscil::fail "the resistor network has no $pin node" TOOL
        }
    }

    # Merge the chains, and fold the branches in where that leaves too many sections
    set merged [merge $resistors $neighbours $weights $sections]
    if {[llength [dict get $merged resistors]] > $sections} {
        lassign [fold_branches $resistors $neighbours $weights] resistors neighbours weights
        set merged [merge $resistors $neighbours $weights $sections]
    }
    dict set merged fine [llength [dict get $fine resistors]]
    return $merged
}

# Fold dead-end branches into their branch points
# A comb's finger carries no current to the load, so its C moved to the point where it
# leaves the path keeps the Elmore delay at the load exactly.
proc ::broscil::extract::fold_branches {resistors neighbours weights} {
    dict for {tip list} $neighbours {
        if {$tip in {drive load} || [llength $list] != 1 || ![dict exists $neighbours $tip]} {
            continue
        }
        set carried 0.0
        set previous ""
        set node $tip
        while {$node ni {drive load} && [llength [dict get $neighbours $node]] <= 2} {
            set onward [lsearch -inline -not -exact [dict get $neighbours $node] $previous]
            if {[llength $onward] != 1} {
                break
            }
            set carried [expr {$carried + ([dict exists $weights $node] ? [dict get $weights $node] : 0.0)}]
            dict unset weights $node
            dict unset resistors [lsort [list $node $onward]]
            dict unset neighbours $node
            set remaining [lsearch -all -inline -not -exact [dict get $neighbours $onward] $node]
            dict set neighbours $onward $remaining
            set previous $node
            set node $onward
            if {[llength $remaining] >= 2} {
                break
            }
        }
        dict set weights $node [expr {([dict exists $weights $node] ? [dict get $weights $node] : 0.0) + $carried}]
    }
    return [list $resistors $neighbours $weights]
}

# Merge the chains of a network to a section count
proc ::broscil::extract::merge {resistors neighbours weights sections} {
    # Walk the chains between kept nodes
    set kept [dict create]
    dict for {node list} $neighbours {
        if {$node in {drive load} || [llength $list] != 2} {
            dict set kept $node 1
        }
    }
    set fine_count [dict size $resistors]
    set step [expr {max(1, int(round(double($fine_count) / $sections)))}]
    set chains {}
    set visited [dict create]
    dict for {start -} $kept {
        foreach next [dict get $neighbours $start] {
            if {[dict exists $visited [lsort [list $start $next]]]} {
                continue
            }
            set chain [list $start]
            set previous $start
            set node $next
            while {1} {
                dict set visited [lsort [list $previous $node]] 1
                lappend chain $node
                if {[dict exists $kept $node]} {
                    break
                }
                set onward [lsearch -inline -not -exact [dict get $neighbours $node] $previous]
                set previous $node
                set node $onward
            }
            lappend chains $chain
        }
    }
    if {[dict size $visited] != $fine_count} {
        ::broscil::fail "the resistor network has a loop of nodes with no branch point" TOOL
    }

    # Keep every step-th node of each chain
    set merged {}
    set node_weights [dict create]
    dict for {node -} $kept {
        dict set node_weights $node [expr {[dict exists $weights $node] ? [dict get $weights $node] : 0.0}]
    }
    foreach chain $chains {
        set count [expr {[llength $chain] - 1}]
        set marks [list 0]
        for {set index $step} {$index < $count} {incr index $step} {
            if {$count - $index >= max(1, $step / 2)} {
                lappend marks $index
            }
        }
        lappend marks $count
        foreach node [lmap index $marks {lindex $chain $index}] {
            if {![dict exists $node_weights $node]} {
                dict set node_weights $node [expr {[dict exists $weights $node] ? [dict get $weights $node] : 0.0}]
            }
        }
        foreach from [lrange $marks 0 end-1] to [lrange $marks 1 end] {
            set positions [list 0.0]
            set sum 0.0
            for {set index $from} {$index < $to} {incr index} {
                set sum [expr {$sum + [dict get $resistors [lsort [list [lindex $chain $index] [lindex $chain $index+1]]]]}]
                lappend positions $sum
            }
            set a [lindex $chain $from]
            set b [lindex $chain $to]
            lappend merged [list $a $b $sum]
            for {set index [expr {$from + 1}]} {$index < $to} {incr index} {
                set node [lindex $chain $index]
                set weight [expr {[dict exists $weights $node] ? [dict get $weights $node] : 0.0}]
                set share [expr {[lindex $positions $index-$from] / $sum}]
                dict set node_weights $a [expr {[dict get $node_weights $a] + $weight * (1.0 - $share)}]
                dict set node_weights $b [expr {[dict get $node_weights $b] + $weight * $share}]
            }
        }
    }
    return [dict create resistors $merged weights $node_weights]
}

# Turn a coarse network into a SPEF net
# Node C is the structure's total C in proportion to the node weights. Internal nodes are
# numbered in breadth-first order from the driver.
proc ::broscil::extract::spef_net {coarse total driver load} {
    lassign $driver driver_cell driver_in driver_out
    lassign $load load_cell load_in load_out
    set neighbours [dict create]
    foreach resistor [dict get $coarse resistors] {
        lassign $resistor a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set names [dict create drive u_drive:$driver_out load u_load:$load_in]
    set queue [list drive]
    set seen [dict create drive 1]
    set count 0
    while {[llength $queue]} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {![dict exists $names $node]} {
            dict set names $node wire:[incr count]
        }
        foreach next [dict get $neighbours $node] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    if {[dict size $seen] != [dict size $neighbours]} {
        ::broscil::fail "the resistor network does not reach every node from the driver" TOOL
    }
    set sum 0.0
    dict for {node weight} [dict get $coarse weights] {
        set sum [expr {$sum + $weight}]
    }
    set caps {}
    dict for {node weight} [dict get $coarse weights] {
        if {$weight > 0} {
            lappend caps [list [dict get $names $node] [expr {$total * $weight / $sum}]]
        }
    }
    set resistors [lmap resistor [dict get $coarse resistors] {
        lassign $resistor a b value
        list [dict get $names $a] [dict get $names $b] $value
    }]
    return [dict create name wire \
        pins [dict create u_drive:$driver_out [dict create direction O cell $driver_cell] \
            u_load:$load_in [dict create direction I cell $load_cell]] \
        caps $caps resistors $resistors]
}

# Join driver and load directly
# Structure 0 has no wire; a zero-ohm resistor keeps the load annotated in OpenSTA.
proc ::broscil::extract::direct_net {driver load} {
    lassign $driver driver_cell driver_in driver_out
    lassign $load load_cell load_in load_out
    return [dict create name wire \
        pins [dict create u_drive:$driver_out [dict create direction O cell $driver_cell] \
            u_load:$load_in [dict create direction I cell $load_cell]] \
        caps {} resistors [list [list u_drive:$driver_out u_load:$load_in 0]]]
}

# Compute a net's figures
# Sections, the resistance from driver to load, total C and the Elmore delay at the load in
# ns, from the reduction's walk of the tree.
proc ::broscil::extract::figures {net} {
    set sink [lindex [dict keys [dict get $net pins]] 1]
    set tree [::broscil::reduce::tree $net]
    set moments [::broscil::reduce::moments $tree]
    return [dict create sections [llength [dict get $net resistors]] resistance [dict get $tree path $sink] \
        capacitance [dict get $moments y1] elmore [expr {[dict get $moments elmore $sink] * 1e-3}]]
}

# Check that a net read back equals the net written
proc ::broscil::extract::same_net {written read path} {
    foreach key {caps resistors} {
        set a [dict get $written $key]
        set b [dict get $read $key]
        if {[llength $a] != [llength $b]} {
            ::broscil::fail "$path read back with [llength $b] $key, written with [llength $a]" SPEF
        }
        foreach x $a y $b {
            if {[lrange $x 0 end-1] ne [lrange $y 0 end-1]
                    || abs([lindex $x end] - [lindex $y end]) > 1e-9 * max(1.0, abs([lindex $x end]))} {
                ::broscil::fail "$path read back '$y' where '$x' was written" SPEF
            }
        }
    }
}

# Return a driver's resistance from a Liberty
# The delay's slope with load over the last load interval at the first slew, over ln 2 (the
# 50 % point of a step into RC), averaged over the rising and falling output.
proc ::broscil::driver_resistance {liberty cell pin related} {
    set library [libread::read $liberty]
    set sum 0.0
    foreach table {cell_rise cell_fall} {
        set data [libread::table $library $cell $pin $related $table]
        set loads [dict get $data index_2]
        set row [lindex [dict get $data rows] 0]
        set slope [expr {([lindex $row end] - [lindex $row end-1]) / ([lindex $loads end] - [lindex $loads end-1])}]
        set sum [expr {$sum + $slope / log(2.0)}]
    }
    return [expr {1000.0 * $sum / 2.0}]
}

# Check the shuttle's sizing (design review DR-2)
# Every structure but the plates lies between 0.02 and 1 times the driver's resistance, the
# lowest at most 0.05 and the highest at least 0.5, so the set spans the range; no structure
# holds more than 1.5 pF. Plates are the capacitance references below the range.
proc ::broscil::check_sizing {results driver} {
    if {![is_number $driver] || $driver <= 0} {
        fail "check_sizing: the driver resistance must be a positive number, not '$driver'"
    }
    set ratios {}
    set misses {}
    foreach entry [structure::all] {
        set name [dict get $entry name]
        if {[dict get $entry family] eq "none"} {
            continue
        }
        if {![dict exists $results $name]} {
            fail "check_sizing: no extraction result for $name"
        }
        set figures [dict get $results $name]
        foreach figure {resistance capacitance} {
            if {![dict exists $figures $figure] || ![is_number [dict get $figures $figure]] || [dict get $figures $figure] < 0} {
                fail "check_sizing: $name has no $figure figure"
            }
        }
        set ratio [expr {[dict get $figures resistance] / $driver}]
        if {[dict get $figures capacitance] > $extract::largest_capacitance} {
            lappend misses "$name holds [format %.1f [dict get $figures capacitance]] fF"
        }
        if {[dict get $entry family] eq "plate"} {
            continue
        }
        lappend ratios $ratio
        if {$ratio < $extract::ratio_low || $ratio > $extract::ratio_high} {
            lappend misses "$name has a resistance ratio of [format %.4f $ratio]"
        }
    }
    if {[llength $ratios] == 0} {
        fail "check_sizing: no structure has a resistance ratio"
    }
    set low [tcl::mathfunc::min {*}$ratios]
    set high [tcl::mathfunc::max {*}$ratios]
    if {$low > 0.05} {
        lappend misses "the lowest resistance ratio is [format %.4f $low], above 0.05"
    }
    if {$high < 0.5} {
        lappend misses "the highest resistance ratio is [format %.4f $high], below 0.5"
    }
    if {[llength $misses]} {
        fail "check_sizing: [join $misses {; }]" SIZING
    }
    return [list $low $high]
}

# Read one structure's wire from its SPEF
# The folder is the structure flow's, which holds spef/ and pex/. With a multiple of
# sections, the net is merged again from KLayout's fine network with that many times its
# sections, keeping the total C of record. Capacitance in fF, Elmore delay in ns.
proc ::broscil::extract::wire {name folder {multiple 1} {caller simulate_rings}} {
    set entry [::broscil::structure::get $name]
    set path [file join $folder spef $name.spef]
    if {![file readable $path]} {
        ::broscil::fail "$caller: no SPEF for $name at $path; run flows/structures.tcl first" WIRE
    }
    set nets [dict get [::broscil::read_spef $path] nets]
    if {![dict exists $nets wire]} {
        ::broscil::fail "$caller: $path has no net wire" WIRE
    }
    set net [dict get $nets wire]
    set direct [expr {[dict get $entry family] eq "none"}]
    if {$multiple != 1 && !$direct} {
        set total [dict get [::broscil::reduce::net $net] moments y1]
        set fine [::broscil::extract::read_network [file join $folder pex $name.rnet]]
        set weights [::broscil::extract::weights [dict get $entry layer] $fine]
        set coarse [::broscil::extract::coarsen $fine $weights [expr {$multiple * [dict get $entry sections]}]]
        set pins [dict keys [dict get $net pins]]
        set driver [list [dict get $net pins [lindex $pins 0] cell] - [lindex [split [lindex $pins 0] :] 1]]
        set load [list [dict get $net pins [lindex $pins 1] cell] [lindex [split [lindex $pins 1] :] 1] -]
        set net [::broscil::extract::spef_net $coarse $total $driver $load]
    }
    set figures [expr {$direct ? [dict create sections 0 resistance 0.0 capacitance 0.0 elmore 0.0] : [::broscil::extract::figures $net]}]
    return [dict merge $figures [dict create name $name net $net direct $direct family [dict get $entry family]]]
}

# namespace ::broscil::extract
