# Chain test: a Liberty against ngspice on a chain of cells

namespace eval ::broscil {
    namespace export time_chain judge_chain
}

# Hold the chain test's bounds
# A whole path must agree within path_bound, or within wide_path_bound where a net of the
# path carries wide_net_inputs inputs or more; each stage is reported against the stage
# bound of chain::judge_delay, 5 % or 2 ps. Halving the step must move every stage
# delay by less than halving_share of its stage bound, so that the step moves no stage
# error by as much as a tenth of its bound. Each net must sit within settled_share of its
# rail before the next edge, and the input's slew within slew_share of the slew asked for.
# The wider bound is the mission's, for a class with a measured reason: one capacitance per
# pin edge cannot carry a wide net. On the chain test's net of twelve sg13g2_nand2_2 A
# inputs with open outputs, each pin takes 7.75 to 7.79 fF between the net's slew
# thresholds, against 5.59 (rise) and 5.72 fF (fall) written; on a bare net it takes 4.24
# to 4.50 fF by the net's delay threshold (fast_1p32V_m40C, design review PC-3).
namespace eval ::broscil::chain {
    variable path_bound 0.10
    variable wide_net_inputs 8
    variable wide_path_bound 0.15
    variable halving_share 0.1
    variable settled_share 0.01
    variable slew_share 0.01
}

# Read the chain's Verilog
# One flat module of single-bit ports and wires, and instances with named pins; a side
# pin may be tied to 1'b0 or 1'b1. An instance whose output is not the module's and
# drives no other instance is a fanout load: it hangs off the chain, and its one moving
# input must be a net of the chain. Returns the design, its input and output ports, the
# stages in order from the input and the fanout loads, each with its instance, cell,
# input pin and net, output pin and net, tied pins and the sense of its arc.
proc ::broscil::chain::read_verilog {path} {
    set text [::broscil::read_text $path]
    regsub -all {//[^\n]*} $text {} text
    set statements [split $text ";"]
    if {[string trim [lindex $statements end]] ne "endmodule"} {
        ::broscil::fail "chain Verilog $path does not end with endmodule" CHAIN
    }

    # Read each statement
    set design ""
    set inputs {}
    set outputs {}
    set instances {}
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {[regexp {^module (\w+) ?\([\w ,]*\)$} $statement -> name]} {
            if {$design ne ""} {
                ::broscil::fail "chain Verilog $path holds a second module $name" CHAIN
            }
            set design $name
        } elseif {[regexp {^input (\w+)$} $statement -> name]} {
            lappend inputs $name
        } elseif {[regexp {^output (\w+)$} $statement -> name]} {
            lappend outputs $name
        } elseif {[regexp {^wire \w+( ?, ?\w+)*$} $statement]} {
            continue
        } elseif {[regexp {^(\w+) (\w+) ?\((.*)\)$} $statement -> cell instance body]} {
            set pins [dict create]
            foreach connection [split $body ,] {
                if {![regexp {^\.(\w+) ?\( ?(\w+|1'b[01]) ?\)$} [string trim $connection] -> pin net]} {
                    ::broscil::fail "chain Verilog $path: cannot read the connection '[string trim $connection]' of $instance" CHAIN
                }
                dict set pins $pin $net
            }
            lappend instances [stage_of $path $cell $instance $pins]
        } else {
            ::broscil::fail "chain Verilog $path: cannot read the statement '$statement'" CHAIN
        }
    }
    if {$design eq "" || [llength $inputs] != 1 || [llength $outputs] != 1} {
        ::broscil::fail "chain Verilog $path: give one module with one input and one output, not [llength $inputs] and [llength $outputs]" CHAIN
    }
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]

    # Split the fanout loads from the stages
    # An instance that drives a fanout load stays a candidate stage, so the walk below
    # fails on it: it takes a net beside a stage, or lies off the chain.
    set taken [lmap instance $instances {dict get $instance from}]
    set fanouts {}
    set candidates {}
    foreach instance $instances {
        if {[dict get $instance to] ne $output && [dict get $instance to] ni $taken} {
            lappend fanouts $instance
        } else {
            lappend candidates $instance
        }
    }

    # Follow the chain from the input
    set net $input
    set nets [list $input]
    set stages {}
    while {$net ne $output} {
        set next [lsearch -all -inline -index 1 -exact [lmap stage $candidates {list $stage [dict get $stage from]}] $net]
        if {[llength $next] != 1} {
            set names [lmap taker $next {dict get [lindex $taker 0] instance}]
            ::broscil::fail "chain Verilog $path: [llength $next] instances take net $net, not one[expr {[llength $names] ? " ([join $names {, }])" : ""}]" CHAIN
        }
        set stage [lindex $next 0 0]
        if {[llength $stages] == [llength $candidates]} {
            ::broscil::fail "chain Verilog $path: the chain loops back at $net" CHAIN
        }
        lappend stages $stage
        set net [dict get $stage to]
        lappend nets $net
    }
    if {[llength $stages] != [llength $candidates]} {
        ::broscil::fail "chain Verilog $path: [expr {[llength $candidates] - [llength $stages]}] instances lie off the chain from $input to $output" CHAIN
    }

    # Hang each fanout load on a net of the chain
    foreach fanout $fanouts {
        if {[dict get $fanout from] ni $nets} {
            ::broscil::fail "chain Verilog $path: fanout load [dict get $fanout instance] takes [dict get $fanout from], not a net of the chain" CHAIN
        }
    }
    return [dict create design $design input $input output $output stages $stages fanouts $fanouts]
}

# Read one stage's pins
# The cell's one output and every input must be connected; exactly one input is not
# tied, and the cell's arc from it must be sensitised by the tied pins.
proc ::broscil::chain::stage_of {path cell_name instance pins} {
    set cell [::broscil::cell $cell_name]
    if {[llength [dict get $cell outputs]] != 1} {
        ::broscil::fail "chain Verilog $path: $instance's cell $cell_name has [llength [dict get $cell outputs]] outputs, not one" CHAIN
    }
    set output [lindex [dict get $cell outputs] 0]
    foreach pin [concat [dict get $cell inputs] $output] {
        if {![dict exists $pins $pin]} {
            ::broscil::fail "chain Verilog $path: $instance leaves pin $pin of $cell_name unconnected" CHAIN
        }
    }
    if {[dict size $pins] != [llength [dict get $cell inputs]] + 1} {
        ::broscil::fail "chain Verilog $path: $instance connects pins [dict keys $pins], not those of $cell_name" CHAIN
    }

    # Split the moving input from the tied ones
    set moving {}
    set ties {}
    foreach pin [dict get $cell inputs] {
        set net [dict get $pins $pin]
        if {[regexp {^1'b([01])$} $net -> value]} {
            lappend ties $pin $value
        } else {
            lappend moving $pin
        }
    }
    if {[llength $moving] != 1} {
        ::broscil::fail "chain Verilog $path: $instance has [llength $moving] inputs that are not tied, not one" CHAIN
    }
    set input [lindex $moving 0]

    # Find the sense in the tied state
    set sense ""
    foreach arc [::broscil::cell_arcs $cell_name] {
        if {[dict get $arc related] ne $input} {
            continue
        }
        foreach side [dict get $arc sides] {
            if {[lsort -stride 2 [dict get $side side]] eq [lsort -stride 2 $ties]} {
                set sense [dict get $side sense]
            }
        }
    }
    if {$sense eq ""} {
        ::broscil::fail "chain Verilog $path: with [expr {[llength $ties] ? $ties : "no pin"}] tied, $instance's $input does not move $output" CHAIN
    }
    return [dict create instance $instance cell $cell_name input $input from [dict get $pins $input] \
        output $output to [dict get $pins $output] ties $ties sense $sense]
}

# Check the deck's instances and loads against the Verilog and the loads
# The template, before it is filled, must hold each stage and fanout load as one instance
# line with its ports in the netlist's order, and a load line cload_NET NET 0 {load_NET}
# for each net in the loads; any other instance or capacitor line fails.
proc ::broscil::chain::check_deck {path chain loads} {
    set lines [lmap line [split [::broscil::read_text $path] \n] {string trim $line}]
    set instances [lsearch -all -inline -regexp $lines {^[xX]}]
    set capacitors [lsearch -all -inline -regexp $lines {^[cC]}]

    # Find each instance's line
    set expected {}
    set members {}
    foreach stage [dict get $chain stages] {
        lappend members stage $stage
    }
    foreach fanout [dict get $chain fanouts] {
        lappend members fanout $fanout
    }
    foreach {kind stage} $members {
        set nodes [dict create [dict get $stage input] [dict get $stage from] [dict get $stage output] [dict get $stage to] VDD VDD VSS VSS]
        foreach {pin value} [dict get $stage ties] {
            dict set nodes $pin [expr {$value ? "VDD" : "VSS"}]
        }
        set words [lmap port [dict get [::broscil::cell [dict get $stage cell]] ports] {
            if {![dict exists $nodes $port]} {
                ::broscil::fail "chain deck $path: [dict get $stage cell] port $port has no net" CHAIN
            }
            dict get $nodes $port
        }]
        set line "x[dict get $stage instance] [join $words] [dict get $stage cell]"
        if {$line ni $instances} {
            ::broscil::fail "chain deck $path lacks the $kind line '$line'" CHAIN
        }
        lappend expected $line
    }

    # Find each net's load line
    set wanted {}
    foreach net [dict keys $loads] {
        set load "cload_$net $net 0 {load_$net}"
        if {$load ni $capacitors} {
            ::broscil::fail "chain deck $path lacks the load line '$load'" CHAIN
        }
        lappend wanted $load
    }

    # Refuse any other instance or capacitor, and any line given twice
    foreach line $instances {
        if {$line ni $expected} {
            ::broscil::fail "chain deck $path has the instance line '$line', which is no instance of the Verilog" CHAIN
        }
    }
    foreach line $capacitors {
        if {$line ni $wanted} {
            ::broscil::fail "chain deck $path has the capacitor line '$line', which is no load given" CHAIN
        }
    }
    if {[llength $instances] != [llength $expected] || [llength $capacitors] != [llength $wanted]} {
        ::broscil::fail "chain deck $path has [llength $instances] instance and [llength $capacitors] capacitor lines for [llength $expected] instances and [llength $wanted] loads" CHAIN
    }
}

# List each net's direction on one edge of the input
# The input's net first, then each stage's output.
proc ::broscil::chain::directions {chain edge} {
    set directions [list $edge]
    foreach stage [dict get $chain stages] {
        if {[dict get $stage sense] eq "negative"} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        lappend directions $edge
    }
    return $directions
}

# Map every net to its direction on one edge of the input
# The input's net, each stage's output and each fanout load's output.
proc ::broscil::chain::net_directions {chain edge} {
    set nets [concat [dict get $chain input] [lmap stage [dict get $chain stages] {dict get $stage to}]]
    set found [dict create]
    foreach net $nets direction [directions $chain $edge] {
        dict set found $net $direction
    }
    foreach fanout [dict get $chain fanouts] {
        set direction [dict get $found [dict get $fanout from]]
        if {[dict get $fanout sense] eq "negative"} {
            set direction [expr {$direction eq "rise" ? "fall" : "rise"}]
        }
        dict set found [dict get $fanout to] $direction
    }
    return $found
}

# Read the Liberty's thresholds
# The deck measures at the Liberty's thresholds, and the driver waveform is scaled by the
# characteriser's, so the two must agree; the slew derate must be 1, since ngspice's
# slews are compared with OpenSTA's as they stand. The Liberty's nominal voltage and
# temperature must be the corner's.
proc ::broscil::chain::levels {library path corner} {
    ::broscil::libread::require_corner $library $path $corner time_chain CHAIN
    set levels [dict create]
    foreach edge {rise fall} {
        set found [::broscil::libread::thresholds $library $edge]
        if {[dict get $found derate] != 1} {
            ::broscil::fail "time_chain: $path's slew derate is [dict get $found derate], not 1" CHAIN
        }
        foreach {key name} [list lower slew_lower_$edge upper slew_upper_$edge] {
            if {abs([dict get $found $key] - [::broscil::get_var $name]) > 1e-9} {
                ::broscil::fail "time_chain: $path's $name is [dict get $found $key], the characteriser's [::broscil::get_var $name]" CHAIN
            }
        }
        dict set levels $edge $found
    }
    return $levels
}

# Write the OpenSTA script
# Each net in the loads takes its load as wire capacitance and the input port the slew;
# one unconstrained path is reported from each edge of the input, after a marker line.
proc ::broscil::chain::sta_script {liberty verilog chain loads label slew} {
    set lines [list "# OpenSTA timing of [dict get $chain design] at $label and $slew ns" \
        "read_liberty [list $liberty]" "read_verilog [list $verilog]" "link_design [dict get $chain design]"]
    dict for {net load} $loads {
        lappend lines "set_load [::broscil::number $load] \[get_nets [list $net]\]"
    }
    lappend lines "set_input_transition [::broscil::number $slew] \[get_ports [dict get $chain input]\]"
    foreach edge {rise fall} {
        lappend lines "puts {broscil: path $edge}" \
            "report_checks -${edge}_from \[get_ports [dict get $chain input]\] -to \[get_ports [dict get $chain output]\] -unconstrained -fields {slew cap input_pins} -digits 6"
    }
    return [join $lines \n]\n
}

# Time the chain in OpenSTA
# Returns the report as read_sta reads it.
proc ::broscil::chain::run_sta {liberty verilog chain loads label slew folder} {
    if {[auto_execok sta] eq ""} {
        ::broscil::fail "time_chain: sta (OpenSTA) is not on PATH" CHAIN
    }
    file mkdir $folder
    set script [file join $folder chain.tcl]
    set log [file join $folder chain.log]
    ::broscil::write_text $script [sta_script $liberty $verilog $chain $loads $label $slew]

    # Run OpenSTA
    ::broscil::say "time_chain: sta at $label, log $log"
    set status [catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]
    if {$status} {
        ::broscil::fail "time_chain: sta failed ($message); see $log" CHAIN
    }
    return [read_sta [::broscil::read_text $log] $log $chain $loads $slew]
}

# Read OpenSTA's two paths
# Every line must be a marker or a line that report_checks writes for an unconstrained
# path; any other line, and any warning or error, fails. Each stage's output must carry
# at least its net's load, none when the net has no load. Returns, for each edge of the
# input, each stage's delay and slew in ns and load in pF, and the path's arrival.
proc ::broscil::chain::read_sta {text log chain loads slew} {
    set flagged [lsearch -all -inline -regexp [split $text \n] {(?i)warning|error}]
    if {[llength $flagged]} {
        ::broscil::fail "time_chain: $log has [llength $flagged] warning or error lines, the first: [lindex $flagged 0]" CHAIN
    }

    # Sort each line
    set paths [dict create]
    set edge ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regsub -all {\s+} [string trim $line] " "]
        if {[regexp {^broscil: path (rise|fall)$} $words -> edge]} {
            if {[dict exists $paths $edge]} {
                ::broscil::fail "time_chain: $log line $number starts the $edge path a second time" CHAIN
            }
            dict set paths $edge rows [dict create]
            continue
        }
        if {$words eq "" || $words eq "Cap Slew Delay Time Description" || $words eq "(Path is unconstrained)" \
                || [regexp {^-+$} $words] || [regexp {^(Startpoint|Endpoint|Path Group|Path Type): } $words]} {
            continue
        }
        if {$edge eq ""} {
            ::broscil::fail "time_chain: $log line $number comes before any path: $line" CHAIN
        }
        if {[regexp {^(\S+) (\S+) [v^] input external delay$} $words -> delay time]} {
            check_numbers $log $number [list $delay $time]
            continue
        }
        if {[regexp {^(\S+) data arrival time$} $words -> arrival]} {
            check_numbers $log $number [list $arrival]
            dict set paths $edge arrival $arrival
            continue
        }
        if {![regexp {^((?:\S+ ){3,4})([v^]) (\S+) \((\S+)\)$} $words -> figures sense name cell]} {
            ::broscil::fail "time_chain: $log line $number cannot be read: $line" CHAIN
        }
        set figures [check_numbers $log $number $figures]
        if {[llength $figures] == 3} {
            set figures [linsert $figures 0 ""]
        }
        lassign $figures cap row_slew delay time
        if {[dict exists $paths $edge rows $name]} {
            ::broscil::fail "time_chain: $log line $number lists $name a second time in the $edge path" CHAIN
        }
        dict set paths $edge rows $name [dict create cap $cap slew $row_slew time $time \
            direction [expr {$sense eq "^" ? "rise" : "fall"}] cell $cell]
    }

    # Read each stage from its pins
    set result [dict create]
    foreach edge {rise fall} {
        if {![dict exists $paths $edge arrival]} {
            ::broscil::fail "time_chain: $log has no $edge path with its arrival" CHAIN
        }
        set rows [dict get $paths $edge rows]
        set directions [directions $chain $edge]
        set start [row $log $edge $rows [dict get $chain input] [dict get $chain input] $edge]
        if {abs([dict get $start slew] - $slew) > 1e-6} {
            ::broscil::fail "time_chain: $log gives the input a slew of [dict get $start slew] ns, not $slew" CHAIN
        }
        set stages {}
        foreach stage [dict get $chain stages] direction [lrange $directions 0 end-1] next [lrange $directions 1 end] {
            set instance [dict get $stage instance]
            set pin_in [row $log $edge $rows $instance/[dict get $stage input] [dict get $stage cell] $direction]
            set pin_out [row $log $edge $rows $instance/[dict get $stage output] [dict get $stage cell] $next]
            set load [expr {[dict exists $loads [dict get $stage to]] ? [dict get $loads [dict get $stage to]] : 0}]
            if {![::broscil::is_number [dict get $pin_out cap]] || [dict get $pin_out cap] < $load} {
                ::broscil::fail "time_chain: $log loads $instance/[dict get $stage output] with '[dict get $pin_out cap]' pF, not at least $load" CHAIN
            }
            lappend stages [dict create delay [expr {[dict get $pin_out time] - [dict get $pin_in time]}] \
                slew [dict get $pin_out slew] cap [dict get $pin_out cap]]
        }
        set end [row $log $edge $rows [dict get $chain output] [dict get $chain output] [lindex $directions end]]
        if {abs([dict get $end time] - [dict get $paths $edge arrival]) > 1e-6} {
            ::broscil::fail "time_chain: $log's $edge path arrives at [dict get $paths $edge arrival] ns, not at its output's [dict get $end time] ns" CHAIN
        }
        dict set result $edge [dict create stages $stages total [expr {[dict get $end time] - [dict get $start time]}]]
    }
    return $result
}

# Check a report line's numbers
proc ::broscil::chain::check_numbers {log number values} {
    foreach value $values {
        if {![::broscil::is_number $value]} {
            ::broscil::fail "time_chain: $log line $number has '$value', not a number" CHAIN
        }
    }
    return $values
}

# Find one pin's row of a path
# The row must name the cell and move in the expected direction.
proc ::broscil::chain::row {log edge rows name cell direction} {
    if {![dict exists $rows $name]} {
        ::broscil::fail "time_chain: $log's $edge path has no arrival at $name" CHAIN
    }
    set found [dict get $rows $name]
    if {[dict get $found cell] ne $cell || [dict get $found direction] ne $direction} {
        ::broscil::fail "time_chain: $log's $edge path has $name ([dict get $found cell]) [dict get $found direction], not ($cell) $direction" CHAIN
    }
    return $found
}

# Build the chain deck
# Times in ns, loads in pF, one parameter load_NET a net; the label titles the deck. The
# window gives both edges' starts and the stop. Returns the deck and its measure names.
proc ::broscil::chain::deck {template chain corner shape slew loads label step window levels} {
    lassign $window start_1 start_2 stop
    set vdd [dict get $corner voltage]
    set nets [concat [dict get $chain input] [lmap stage [dict get $chain stages] {dict get $stage to}]]

    # Collect the cells' netlists
    set netlists {}
    foreach stage [concat [dict get $chain stages] [dict get $chain fanouts]] {
        set text [dict get [::broscil::cell [dict get $stage cell]] netlist_text]
        if {$text ni $netlists} {
            lappend netlists $text
        }
    }

    # Measure every stage, net and the path on both edges
    # Each delay and slew is one measure between two crossings, so ngspice prints the
    # interval itself to six digits rather than two times past the first edge. Each net,
    # the fanout loads' outputs too, is also read before the next edge, or one step before
    # the stop, since ngspice refuses a find at the stop itself when the last step ends
    # short of it.
    set lines {}
    set names {}
    foreach edge {rise fall} from [list $start_1 $start_2] settle [list $start_2 [expr {$stop - $step}]] {
        set td td=[::broscil::decks::seconds $from]
        set directions [directions $chain $edge]
        foreach stage [dict get $chain stages] direction [lrange $directions 0 end-1] next [lrange $directions 1 end] {
            lappend lines [format ".meas tran %s_delay_%s trig v(%s) val=%s %s %s=1 targ v(%s) val=%s %s %s=1" \
                $edge [dict get $stage instance] [dict get $stage from] [level $levels $direction input $vdd] $td $direction \
                [dict get $stage to] [level $levels $next threshold $vdd] $td $next]
            lappend names ${edge}_delay_[dict get $stage instance]
        }
        foreach net $nets direction $directions {
            lassign [expr {$direction eq "rise" ? {lower upper} : {upper lower}}] first second
            lappend lines [format ".meas tran %s_slew_%s trig v(%s) val=%s %s %s=1 targ v(%s) val=%s %s %s=1" \
                $edge $net $net [level $levels $direction $first $vdd] $td $direction $net [level $levels $direction $second $vdd] $td $direction]
            lappend lines ".meas tran settled_${edge}_$net find v($net) at=[::broscil::decks::seconds $settle]"
            lappend names ${edge}_slew_$net settled_${edge}_$net
        }
        foreach fanout [dict get $chain fanouts] {
            set net [dict get $fanout to]
            lappend lines ".meas tran settled_${edge}_$net find v($net) at=[::broscil::decks::seconds $settle]"
            lappend names settled_${edge}_$net
        }
        lappend lines [format ".meas tran %s_path trig v(%s) val=%s %s %s=1 targ v(%s) val=%s %s %s=1" \
            $edge [dict get $chain input] [level $levels $edge input $vdd] $td $edge \
            [dict get $chain output] [level $levels [lindex $directions end] threshold $vdd] $td [lindex $directions end]]
        lappend names ${edge}_path
    }
    set parameters [lmap {net load} $loads {format ".param load_%s=%.6e" $net [expr {$load * 1e-12}]}]
    set mapping [dict create LABEL $label LOADS [join $parameters \n] PROCESS [dict get $corner process] \
        TEMPERATURE [dict get $corner temperature] NETLISTS [join $netlists \n] VDD $vdd \
        START_1 [::broscil::decks::seconds $start_1] START_2 [::broscil::decks::seconds $start_2] \
        WAVEFORM [dict get $shape name] SLEW [::broscil::decks::seconds $slew] \
        SOURCE [::broscil::waveform::pwl $shape $slew [list $start_1 rise $start_2 fall] $vdd] \
        STEP [::broscil::decks::seconds $step] TSTOP [::broscil::decks::seconds $stop] MEASURES [join $lines \n]]
    return [list [::broscil::decks::fill [file normalize $template] $mapping] $names]
}

# Return a threshold in volts
proc ::broscil::chain::level {levels direction key vdd} {
    return [format %.6g [expr {[dict get $levels $direction $key] * $vdd}]]
}

# Turn one run's measures into stage figures
# Returns, for each edge of the input, the input's slew, each stage's delay and output
# slew and the path's delay, in ns. A net off its rail before the next edge, a fanout
# load's output too, or an input slew off the one asked for, fails.
proc ::broscil::chain::spice_figures {values chain vdd slew where} {
    variable settled_share
    variable slew_share
    set result [dict create]
    foreach edge {rise fall} {

        # Check every net's rail
        dict for {net direction} [net_directions $chain $edge] {
            set level [measured $values settled_${edge}_$net $where]
            set rail [expr {$direction eq "rise" ? $vdd : 0.0}]
            if {abs($level - $rail) > $settled_share * $vdd} {
                ::broscil::fail "time_chain: $where: after the input's $edge, net $net is at [format %.4g $level] V before the next edge, not within [expr {100 * $settled_share}] % of $rail V; the window is too short" CHAIN
            }
        }

        # Check the input's slew
        set input_slew [expr {[measured $values ${edge}_slew_[dict get $chain input] $where] * 1e9}]
        if {abs($input_slew - $slew) > $slew_share * $slew} {
            ::broscil::fail "time_chain: $where: the input's $edge slew is [format %.6g $input_slew] ns, not $slew ns" CHAIN
        }

        # Time each stage
        set stages [lmap stage [dict get $chain stages] {
            dict create delay [expr {[measured $values ${edge}_delay_[dict get $stage instance] $where] * 1e9}] \
                slew [expr {[measured $values ${edge}_slew_[dict get $stage to] $where] * 1e9}]
        }]
        dict set result $edge [dict create input_slew $input_slew stages $stages \
            total [expr {[measured $values ${edge}_path $where] * 1e9}]]
    }
    return $result
}

# Return one measure
proc ::broscil::chain::measured {values name where} {
    if {![dict exists $values $name] || ![::broscil::is_number [dict get $values $name]]} {
        ::broscil::fail "time_chain: $where has no number for the measure $name" CHAIN
    }
    return [dict get $values $name]
}

# Read the chain's loads
# -load puts one load on every stage's output; -loads gives net and load pairs, each net
# the output of a stage or a fanout load, each load in pF and zero for an open net.
# Exactly one of the two. Returns the loads, net by net, which both tools take.
proc ::broscil::chain::loads {chain options} {
    set given [lmap key {-load -loads} {expr {[dict exists $options $key] ? $key : [continue]}}]
    if {[llength $given] != 1} {
        ::broscil::fail "time_chain: give one of -load and -loads, not [expr {[llength $given] ? [join $given { and }] : "neither"}]" CHAIN
    }

    # Spread one load over the stages
    if {$given eq "-load"} {
        set load [::broscil::check_positive time_chain -load [dict get $options -load]]
        set loads [dict create]
        foreach stage [dict get $chain stages] {
            dict set loads [dict get $stage to] $load
        }
        return $loads
    }

    # Check each net's load
    set loads [dict get $options -loads]
    if {[catch {llength $loads} count] || $count == 0 || $count % 2 || [dict size $loads] != $count / 2} {
        ::broscil::fail "time_chain: -loads must be net and load pairs, each net once, not '$loads'" CHAIN
    }
    set nets [lmap stage [concat [dict get $chain stages] [dict get $chain fanouts]] {dict get $stage to}]
    dict for {net load} $loads {
        if {$net ni $nets} {
            ::broscil::fail "time_chain: -loads gives a load to $net, which no stage or fanout load drives" CHAIN
        }
        if {![::broscil::is_number $load] || $load < 0} {
            ::broscil::fail "time_chain: -loads gives $net '$load' pF, not a number of at least 0" CHAIN
        }
    }
    return $loads
}

# Name the loads for messages
# The -label given; else "0.04 pF" for -load 0.04, or the range of the loads and their count.
proc ::broscil::chain::label {options loads} {
    if {[dict exists $options -label]} {
        return [dict get $options -label]
    }
    if {[dict exists $options -load]} {
        return "[::broscil::number [dict get $options -load]] pF"
    }
    set values [dict values $loads]
    return "loads of [::broscil::number [tcl::mathfunc::min {*}$values]] to [::broscil::number [tcl::mathfunc::max {*}$values]] pF on [llength $values] nets"
}

# Time a chain in ngspice and OpenSTA
# Each net takes its load in pF and the input the slew in ns, in the driver waveform in
# ngspice. One transient holds a rising and then a falling input edge; it runs at the
# step and at half of it, and halving must move every stage delay by less than a tenth
# of its stage bound. Returns the inputs, the step, the halving figure (the largest
# change of a stage delay, and the stage nearest its bound) and, for each edge of the
# input, each stage's cell, edges and figures from both tools, with the path totals.
# Give -load for one load on every stage's output or -loads for net and load pairs;
# -label names the loads in messages, "0.04 pF" for -load 0.04 unless given. Options
# -verilog and -deck name the chain, tests/cases/chain.v and chain.sp unless given;
# -workers is 2, one for each step.
proc ::broscil::time_chain {args} {
    variable root
    lassign [parse_args time_chain $args {-liberty -load -loads -label -slew -run -verilog -deck -workers} {}] options positional
    require_keys time_chain $options {-liberty -slew -run}
    if {[llength $positional]} {
        fail "time_chain: unexpected arguments '$positional'"
    }
    set slew [check_positive time_chain -slew [dict get $options -slew]]
    set run [file normalize [dict get $options -run]]
    set liberty [file normalize [dict get $options -liberty]]
    set verilog [file normalize [expr {[dict exists $options -verilog] ? [dict get $options -verilog] : [file join $root tests cases chain.v]}]]
    set template [file normalize [expr {[dict exists $options -deck] ? [dict get $options -deck] : [file join $root tests cases chain.sp]}]]
    set workers [expr {[dict exists $options -workers] ? [dict get $options -workers] : 2}]
    set corner [current_corner]
    set shape [driver_waveform]
    set vdd [dict get $corner voltage]

    # Read the chain, its loads, the deck and the Liberty
    set chain [chain::read_verilog $verilog]
    set loads [chain::loads $chain $options]
    set label [chain::label $options $loads]
    chain::check_deck $template $chain $loads
    set levels [chain::levels [libread::read $liberty] $liberty $corner]

    # Time the chain in OpenSTA
    set folder [file join $run sta [regsub -all {[^A-Za-z0-9.]+} "$label [number $slew] ns" _]]
    set sta [chain::run_sta $liberty $verilog $chain $loads $label $slew $folder]

    # Size the window and the step
    # Each half holds the input's edge, 1.25 times OpenSTA's path and three of its largest
    # slews: a path up to 10 % slower in ngspice still leaves the last net three slews
    # past its threshold, which brings even an RC tail within 1 % of its rail; the settled
    # measures prove it. The step is the shortest of the input's and OpenSTA's slews over
    # step_fraction, as the characteriser's.
    set slews [list $slew]
    set arrivals {}
    foreach edge {rise fall} {
        lappend arrivals [dict get $sta $edge total]
        lappend slews {*}[lmap stage [dict get $sta $edge stages] {dict get $stage slew}]
    }
    set edge_time [expr {max([waveform::duration $shape $slew rise], [waveform::duration $shape $slew fall])}]
    set half [expr {$edge_time + 1.25 * [tcl::mathfunc::max {*}$arrivals] + 3.0 * [tcl::mathfunc::max {*}$slews]}]
    set start 0.05
    set window [list $start [expr {$start + $half}] [expr {$start + 2.0 * $half}]]
    set step [expr {[tcl::mathfunc::min {*}$slews] / [get_var step_fraction]}]

    # Run ngspice at the step and at half of it
    set jobs {}
    foreach divisor {1 2} {
        lassign [chain::deck $template $chain $corner $shape $slew $loads $label [expr {$step / $divisor}] $window $levels] deck names
        lappend jobs [jobs::prepare $run $deck $names]
    }
    set results [jobs::run $jobs -workers $workers -label "time_chain $label"]
    set figures {}
    foreach job $jobs divisor {1 2} {
        lappend figures [chain::spice_figures [dict get $results [dict get $job key]] $chain $vdd $slew "step [number [expr {$step / $divisor}]] ns, [dict get $job folder]"]
    }
    lassign $figures spice halved

    # Collect both tools' figures
    set edges [dict create]
    set largest ""
    set worst ""
    foreach edge {rise fall} {
        set rows {}
        set directions [chain::directions $chain $edge]
        foreach stage [dict get $chain stages] ours [dict get $spice $edge stages] finer [dict get $halved $edge stages] \
                theirs [dict get $sta $edge stages] direction [lrange $directions 0 end-1] next [lrange $directions 1 end] {
            set change [expr {[dict get $finer delay] - [dict get $ours delay]}]
            set bound [expr {$::broscil::chain::halving_share * [dict get [chain::judge_stage [dict get $ours delay] [dict get $ours delay]] bound]}]
            set here [dict create change $change ratio [expr {abs($change) / $bound}] bound $bound stage [dict get $stage instance] edge $edge]
            if {$largest eq "" || abs($change) > abs([dict get $largest change])} {
                set largest $here
            }
            if {$worst eq "" || [dict get $here ratio] > [dict get $worst ratio]} {
                set worst $here
            }
            lappend rows [dict create instance [dict get $stage instance] cell [dict get $stage cell] \
                input_edge $direction output_edge $next \
                spice_delay [dict get $ours delay] spice_slew [dict get $ours slew] \
                sta_delay [dict get $theirs delay] sta_slew [dict get $theirs slew] sta_cap [dict get $theirs cap] \
                halved_delay [dict get $finer delay]]
        }
        dict set edges $edge [dict create stages $rows spice_total [dict get $spice $edge total] \
            sta_total [dict get $sta $edge total] input_slew [dict get $spice $edge input_slew]]
    }

    # Refuse a step that halving moves
    if {[dict get $worst ratio] >= 1.0} {
        fail "time_chain: at $label, halving the step from [number $step] ns moves [dict get $worst stage]'s delay after the input's [dict get $worst edge] by [format %.4f [expr {1e3 * [dict get $worst change]}]] ps, past [format %.4f [expr {1e3 * [dict get $worst bound]}]] ps" CHAIN
    }
    return [dict create liberty $liberty verilog $verilog deck $template waveform [dict get $shape name] \
        loads $loads label $label slew $slew step $step window $window halving [dict merge $largest [dict create worst $worst]] \
        widest [chain::widest_net $chain] edges $edges]
}

# Judge one stage
# The error is OpenSTA's delay less ngspice's in ns, the bound the larger of 5 % of
# ngspice's delay and 2 ps, and the excess how far the error's size passes the bound
# (below zero within it).
proc ::broscil::chain::judge_stage {spice sta} {
    if {!($spice > 0)} {
        ::broscil::fail "judge_chain: ngspice's stage delay '$spice' ns is not positive" CHAIN
    }
    set judged [::broscil::chain::judge_delay $spice $sta]
    set error [dict get $judged error]
    set bound [dict get $judged bound]
    return [dict create error $error relative [expr {$error / $spice}] bound $bound \
        excess [expr {abs($error) - $bound}] within [dict get $judged pass]]
}

# Judge a whole path
# The error is relative to ngspice's delay and must lie within the bound.
proc ::broscil::chain::judge_path {spice sta bound} {
    if {!($spice > 0)} {
        ::broscil::fail "judge_chain: ngspice's path delay '$spice' ns is not positive" CHAIN
    }
    set error [expr {($sta - $spice) / double($spice)}]
    return [dict create spice $spice sta $sta error $error bound $bound pass [expr {abs($error) <= $bound}]]
}

# Find the path's widest net
# Counts the inputs of stages and fanout loads on each net of the path, the input port's
# included; the first of equal counts is kept. Returns the net, its inputs and the path
# bound that the count sets.
proc ::broscil::chain::widest_net {chain} {
    variable path_bound
    variable wide_net_inputs
    variable wide_path_bound
    set stages [dict get $chain stages]
    if {![llength $stages]} {
        ::broscil::fail "judge_chain: the chain has no stage" CHAIN
    }

    # Count each path net's inputs
    set nets [concat [list [dict get $chain input]] [lmap stage $stages {dict get $stage to}]]
    set counts [dict create]
    foreach instance [concat $stages [dict get $chain fanouts]] {
        dict incr counts [dict get $instance from]
    }

    # Keep the largest
    set widest ""
    set inputs 0
    foreach net $nets {
        set count [expr {[dict exists $counts $net] ? [dict get $counts $net] : 0}]
        if {$count > $inputs} {
            set widest $net
            set inputs $count
        }
    }
    set bound [expr {$inputs >= $wide_net_inputs ? $wide_path_bound : $path_bound}]
    return [dict create net $widest inputs $inputs bound $bound]
}

# Pick the worst stage
# The stage whose error passes its bound by the most ns; within bounds, the nearest to it.
proc ::broscil::chain::worst {stages} {
    set worst ""
    foreach stage $stages {
        if {$worst eq "" || [dict get $stage excess] > [dict get $worst excess]} {
            set worst $stage
        }
    }
    return $worst
}

# Judge a timed chain
# For each edge of the input, the path's relative error, which must lie within the bound
# that its widest net sets, and each stage's error against its bound, which is reported
# only, with the worst stage. Returns whether every path passed, one entry an edge, and a
# line for each failure.
proc ::broscil::judge_chain {timing} {
    set entries {}
    set failures {}
    set bound [dict get $timing widest bound]
    foreach edge {rise fall} {
        set figures [dict get $timing edges $edge]
        set stages [lmap stage [dict get $figures stages] {
            dict merge $stage [chain::judge_stage [dict get $stage spice_delay] [dict get $stage sta_delay]]
        }]
        set path [chain::judge_path [dict get $figures spice_total] [dict get $figures sta_total] $bound]
        if {![dict get $path pass]} {
            lappend failures [format "input %s at %s: OpenSTA's path, %.4f ns, differs from ngspice's, %.4f ns, by %+.2f %%, past %.0f %%" \
                $edge [dict get $timing label] [dict get $path sta] [dict get $path spice] \
                [expr {100.0 * [dict get $path error]}] [expr {100.0 * [dict get $path bound]}]]
        }
        lappend entries [dict create edge $edge path $path stages $stages worst [chain::worst $stages]]
    }
    return [dict create pass [expr {[llength $failures] == 0}] edges $entries failures $failures]
}

# Judge a stage's delay against its reference
# The bound is the larger of 5 % and 2 ps (times in ns), the stage bound of the chain test
# and of the Ceff playback. Returns the error, the bound and whether the delay lies within it.
proc ::broscil::chain::judge_delay {full played} {
    set bound [expr {max(0.05 * abs($full), 0.002)}]
    set error [expr {$played - $full}]
    return [dict create error $error bound $bound pass [expr {abs($error) <= $bound}]]
}

# namespace ::broscil::chain
