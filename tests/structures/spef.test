# SPEF writer, reader and OpenSTA read check

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set folder [file join $test_root build tests spef]
file delete -force $folder
file mkdir $folder
set liberty [file join $test_root liberty broscil_typ_1p20V_25C.lib]

# Build a small RC tree with a branch at wire:1
# Values carry more digits than the writer keeps, so the round trip shows the written precision.
proc tree_net {} {
    return [dict create name wire \
        pins [dict create \
            u_drive:Y {direction O cell sg13g2_inv_1} \
            u_load:A {direction I cell sg13g2_inv_1} \
            u_tap:B {direction I cell sg13g2_nand2_2}] \
        caps [list \
            [list u_drive:Y 0.75] \
            [list wire:1 [expr {exp(1.0)}]] \
            [list wire:2 [expr {sqrt(2.0)}]] \
            [list u_load:A 0.5] \
            [list u_tap:B [expr {1.0 / 3.0}]]] \
        resistors [list \
            [list u_drive:Y wire:1 12.5] \
            [list wire:1 u_load:A [expr {100.0 / 7.0}]] \
            [list wire:1 wire:2 3000.0] \
            [list wire:2 u_tap:B 0.001]]]
}

# Find the number of the first line that holds a fragment
proc line_number {text fragment} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string first $fragment $line] >= 0} {
            return $number
        }
    }
    error "no line holds '$fragment'"
}

# Write a garbled copy of the good file
# Replaces the first occurrence of each fragment; fails if a fragment is absent.
proc garble {name replacements} {
    set text [::broscil::read_text $::good]
    foreach {from to} $replacements {
        set at [string first $from $text]
        if {$at < 0} {
            error "garble $name: no '$from' in $::good"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    return [::broscil::write_text [file join $::folder $name.spef] $text]
}

# Write the good file: the tree and one port net
set port_net [dict create name in \
    pins [dict create in {direction I port 1} u_drive:A {direction I cell sg13g2_inv_1}] \
    caps [list [list in 0.25]] resistors [list [list in u_drive:A 0.0]]]
puts "spef.test: writing the tree and a port net"
set good [::broscil::write_spef [file join $folder good.spef] -design tree [list [tree_net] $port_net]]
set read [::broscil::read_spef $good]

puts "spef.test: round trip"

test spef-1.1 {the design and nets read back} -body {
    list [dict get $read design] [dict keys [dict get $read nets]]
} -result {tree {wire in}}

test spef-1.2 {pins read back in order, driver first} -body {
    list [dict get $read nets wire pins] [dict get $read nets in pins]
} -result [list [dict get [tree_net] pins] [dict get $port_net pins]]

test spef-1.3 {caps read back equal to the written precision} -body {
    set mismatched {}
    foreach written [dict get [tree_net] caps] reread [dict get $read nets wire caps] {
        lassign $written node value
        if {[lindex $reread 0] ne $node || [lindex $reread 1] != [::broscil::spef::number $value]} {
            lappend mismatched [list $written $reread]
        }
    }
    list [llength [dict get $read nets wire caps]] $mismatched
} -result {5 {}}

test spef-1.4 {resistors read back equal to the written precision} -body {
    set mismatched {}
    foreach written [dict get [tree_net] resistors] reread [dict get $read nets wire resistors] {
        lassign $written node_a node_b value
        if {[lrange $reread 0 1] ne [list $node_a $node_b] || [lindex $reread 2] != [::broscil::spef::number $value]} {
            lappend mismatched [list $written $reread]
        }
    }
    list [llength [dict get $read nets wire resistors]] $mismatched
} -result {4 {}}

test spef-1.5 {the written file is reproducible and names its units} -body {
    set again [::broscil::write_spef [file join $folder again.spef] -design tree [list [tree_net] $port_net]]
    set text [::broscil::read_text $good]
    list [expr {$text eq [::broscil::read_text $again]}] \
        [regexp -all -line {^\*(T_UNIT 1 NS|C_UNIT 1 FF|R_UNIT 1 OHM|L_UNIT 1 HENRY)$} $text]
} -result {1 4}

test spef-1.6 {PS, PF and KOHM read as ns, fF and ohm} -body {
    set path [garble units {
        "*T_UNIT 1 NS" "*T_UNIT 1 PS"
        "*C_UNIT 1 FF" "*C_UNIT 1 PF"
        "*R_UNIT 1 OHM" "*R_UNIT 1 KOHM"
    }]
    set nets [dict get [::broscil::read_spef $path] nets]
    list [lindex [dict get $nets wire caps] 0 1] [lindex [dict get $nets wire resistors] 0 2]
} -result {750.0 12500.0}

test spef-1.7 {a load listed first in *CONN reads with the driver first} -body {
    set path [garble load_first {
        "*I u_drive:Y O *D sg13g2_inv_1\n*I u_load:A I *D sg13g2_inv_1"
        "*I u_load:A I *D sg13g2_inv_1\n*I u_drive:Y O *D sg13g2_inv_1"
    }]
    dict keys [dict get [::broscil::read_spef $path] nets wire pins]
} -result {u_drive:Y u_load:A u_tap:B}

test spef-1.8 {a total within 0.1 % of its caps reads} -body {
    # the caps sum to 5.71582872417 fF; 5.7186 is 0.049 % more
    set path [garble total_near {"*D_NET wire 5.71582872417" "*D_NET wire 5.7186"}]
    dict keys [dict get [::broscil::read_spef $path] nets]
} -result {wire in}

puts "spef.test: garbled files"

# Read a garbled file and give its error
proc garbled_error {name replacements} {
    set path [garble $name $replacements]
    if {![catch {::broscil::read_spef $path} message]} {
        return "read without error"
    }
    return $message
}

test spef-2.1 {a missing *CONN fails} -body {
    garbled_error no_conn {"*D_NET wire 5.71582872417\n*CONN\n" "*D_NET wire 5.71582872417\n"}
} -match glob -result "*no_conn.spef line 17: \\*D_NET wire has no \\*CONN"

test spef-2.2 {an unknown node fails} -body {
    set message [garbled_error unknown_node {"wire:2 u_tap:B" "wire:2 u_other:B"}]
    set line [line_number [::broscil::read_text [file join $folder unknown_node.spef]] u_other:B]
    list $line [string match "*unknown_node.spef line $line: unknown node u_other:B: not a pin of net wire and not wire:K" $message]
} -result {31 1}

test spef-2.3 {a negative resistance fails} -body {
    garbled_error negative_r {"u_drive:Y wire:1 12.5" "u_drive:Y wire:1 -12.5"}
} -match glob -result "*negative_r.spef line 28: resistor u_drive:Y wire:1 has a negative resistance -12.5"

test spef-2.4 {a capacitance that is not a number fails} -body {
    garbled_error word_c {"u_load:A 0.5" "u_load:A 0.5f"}
} -match glob -result "*word_c.spef line 25: cap on u_load:A has capacitance '0.5f', not a finite number"

test spef-2.5 {a non-finite capacitance fails} -body {
    garbled_error nan_c {"u_load:A 0.5" "u_load:A nan"}
} -match glob -result "*nan_c.spef line 25: cap on u_load:A has capacitance 'nan', not a finite number"

test spef-2.6 {a missing *END at the end of the file fails} -body {
    set path [garble no_end_last {}]
    set text [::broscil::read_text $path]
    ::broscil::write_text $path [string range $text 0 [string last "*END" $text]-1]
    catch {::broscil::read_spef $path} message
    set message
} -match glob -result "*no_end_last.spef line 41: \\*D_NET in has no \\*END"

test spef-2.7 {a missing *END before the next net fails} -body {
    garbled_error no_end_first {"*END\n\n*D_NET in" "\n*D_NET in"}
} -match glob -result "*no_end_first.spef line 33: \\*D_NET in begins before the \\*END of \\*D_NET wire"

test spef-2.8 {an unknown capacitance unit fails} -body {
    garbled_error nanofarad {"*C_UNIT 1 FF" "*C_UNIT 1 NF"}
} -match glob -result "*nanofarad.spef line 12: \\*C_UNIT unit NF is not known (known: FF, PF)"

test spef-2.9 {an unknown resistance unit fails} -body {
    garbled_error megohm {"*R_UNIT 1 OHM" "*R_UNIT 1 MOHM"}
} -match glob -result "*megohm.spef line 13: \\*R_UNIT unit MOHM is not known (known: OHM, KOHM)"

test spef-2.10 {a missing unit fails} -body {
    garbled_error no_r_unit {"*R_UNIT 1 OHM\n" ""}
} -match glob -result "*no_r_unit.spef line 15: the header has no \\*R_UNIT"

test spef-2.11 {a total off its caps by more than 0.1 % fails} -body {
    garbled_error total_far {"*D_NET wire 5.71582872417" "*D_NET wire 5.7221"}
} -match glob -result "*total_far.spef line 32: \\*D_NET wire total 5.7221 fF differs from the sum of its \\*CAP, 5.71582872416 fF, by more than 0.1 %"

test spef-2.12 {a node that no resistor reaches fails} -body {
    garbled_error loose {"4 wire:2 u_tap:B 0.001\n" ""}
} -match glob -result "*loose.spef line 31: \\*D_NET wire has nodes that no resistor joins to the driver u_drive:Y: u_tap:B"

test spef-2.13 {a name map is refused} -body {
    garbled_error name_map {"\n*D_NET wire" "\n*NAME_MAP\n*1 wire\n\n*D_NET wire"}
} -match glob -result "*name_map.spef line 16: \\*NAME_MAP is not supported; write the SPEF with plain names and no name map"

test spef-2.14 {an unparsed line fails} -body {
    garbled_error unparsed {"*I u_load:A I *D sg13g2_inv_1" "*I u_load:A I *C 1.0 2.0 *D sg13g2_inv_1"}
} -match glob -result "*unparsed.spef line 19: unparsed line in \\*CONN of \\*D_NET wire: *"

test spef-2.15 {a net with no driver fails} -body {
    garbled_error no_driver {"*I u_drive:Y O" "*I u_drive:Y I"}
} -match glob -result "*no_driver.spef line 32: \\*D_NET wire has no driver in \\*CONN*"

test spef-2.16 {a missing file fails} -body {
    ::broscil::read_spef [file join $folder absent.spef]
} -returnCodes error -match glob -result "cannot read *absent.spef"

puts "spef.test: writer refusals"

test spef-3.1 {the writer refuses a node that no resistor reaches} -body {
    set net [tree_net]
    dict set net resistors [lrange [dict get $net resistors] 0 2]
    ::broscil::write_spef [file join $folder refused.spef] -design tree [list $net]
} -returnCodes error -result {write_spef: net wire has nodes that no resistor joins to the driver u_drive:Y: u_tap:B}

test spef-3.2 {the writer refuses an internal node off the tree} -body {
    set net [tree_net]
    dict lappend net caps {wire:7 1.0}
    ::broscil::write_spef [file join $folder refused.spef] -design tree [list $net]
} -returnCodes error -result {write_spef: net wire has nodes that no resistor joins to the driver u_drive:Y: wire:7}

test spef-3.3 {the writer refuses a negative capacitance} -body {
    set net [tree_net]
    dict lappend net caps {wire:1 -0.1}
    ::broscil::write_spef [file join $folder refused.spef] -design tree [list $net]
} -returnCodes error -result {write_spef: net wire cap on wire:1 has a negative capacitance -0.1}

test spef-3.4 {the writer refuses an infinite resistance} -body {
    set net [tree_net]
    dict lappend net resistors {wire:1 wire:2 inf}
    ::broscil::write_spef [file join $folder refused.spef] -design tree [list $net]
} -returnCodes error -result {write_spef: net wire resistor wire:1 wire:2 has resistance 'inf', not a finite number}

test spef-3.5 {the writer refuses a node of another net} -body {
    set net [tree_net]
    dict lappend net resistors {wire:1 other:1 1.0}
    ::broscil::write_spef [file join $folder refused.spef] -design tree [list $net]
} -returnCodes error -result {write_spef: unknown node other:1: not a pin of net wire and not wire:K}

test spef-3.6 {the writer refuses a load first} -body {
    set net [tree_net]
    dict set net pins [dict merge {u_load:A {direction I cell sg13g2_inv_1}} [dict get $net pins]]
    ::broscil::write_spef [file join $folder refused.spef] -design tree [list $net]
} -returnCodes error -match glob -result {write_spef: net wire first pin u_load:A does not drive*}

test spef-3.7 {the writer leaves no file after a refusal} -body {
    file exists [file join $folder refused.spef]
} -result 0

puts "spef.test: OpenSTA read check"

# Write a 10-section line of 1 kohm and 100 fF between two inverters
set inverter {sg13g2_inv_1 A Y}
set verilog [::broscil::spef::verilog [file join $folder line.v] -design line -driver $inverter -load $inverter -net wire]
set ports [::broscil::spef::port_nets -driver $inverter -load $inverter]
set line_spef [::broscil::write_spef [file join $folder line.spef] -design line [concat [list [line_net wire 10 1000 100]] $ports]]

test spef-4.1 {the line reads back with its totals} -body {
    set net [dict get [::broscil::read_spef $line_spef] nets wire]
    set femtofarads 0.0
    foreach cap [dict get $net caps] {
        set femtofarads [expr {$femtofarads + [lindex $cap 1]}]
    }
    set ohms 0.0
    foreach resistor [dict get $net resistors] {
        set ohms [expr {$ohms + [lindex $resistor 2]}]
    }
    list [llength [dict get $net caps]] [llength [dict get $net resistors]] \
        [format %.6g $femtofarads] [format %.6g $ohms]
} -result {11 10 100 1000}

test spef-4.2 {OpenSTA reads the line with no warning and every driver annotated} -body {
    set result [::broscil::spef::sta_check $liberty $verilog $line_spef line [file join $folder sta_line]]
    list [dict get $result unannotated] [dict get $result partial] [expr {[dict get $result arrival] > 0}]
} -result {0 0 1}

test spef-4.3 {OpenSTA sees 100 fF of wire on net wire} -body {
    set log [::broscil::read_text [file join $folder sta_line read_spef.log]]
    set start [string first "Net wire\n" $log]
    if {$start < 0 || ![regexp -start $start {Wire capacitance: ([0-9.]+)} $log -> picofarads]} {
        error "no wire capacitance of net wire in the log"
    }
    set picofarads
} -match near -result {0.1 1e-6}

test spef-4.4 {a net name that the Verilog lacks fails} -body {
    set renamed [line_net wire_x 10 1000 100]
    set path [::broscil::write_spef [file join $folder renamed.spef] -design line [concat [list $renamed] $ports]]
    ::broscil::spef::sta_check $liberty $verilog $path line [file join $folder sta_renamed]
} -returnCodes error -match glob -result {*warning or error lines, the first: Warning*net wire_x not found*}

test spef-4.5 {a SPEF without the port nets fails} -body {
    set path [::broscil::write_spef [file join $folder no_ports.spef] -design line [list [line_net wire 10 1000 100]]]
    ::broscil::spef::sta_check $liberty $verilog $path line [file join $folder sta_no_ports]
} -returnCodes error -match glob -result {*no_ports.spef leaves 2 drivers unannotated and 0 partially annotated*}

test spef-4.6 {a missing SPEF fails} -body {
    ::broscil::spef::sta_check $liberty $verilog [file join $folder absent.spef] line [file join $folder sta_absent]
} -returnCodes error -match glob -result {spef::sta_check: cannot read *absent.spef}

test spef-4.7 {a machine without sta fails} -body {
    # run in a child tclsh, since auto_execok keeps what it found in this one
    set script [::broscil::write_text [file join $folder no_sta.tcl] [join [list \
        "lappend auto_path [list [file join $test_root lib]]" \
        "package require broscil" \
        "set env(PATH) [list [file join $folder no_tools]]" \
        "catch {::broscil::spef::sta_check [list $liberty] [list $verilog] [list $line_spef] line [list [file join $folder sta_no_sta]]} message" \
        "puts \$message"] \n]]
    exec [info nameofexecutable] $script
} -result {spef::sta_check: sta (OpenSTA) is not on PATH}

cleanupTests
