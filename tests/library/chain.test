# Chain test: the Liberty against ngspice on chains of sg13g2_inv_1 and sg13g2_nand2_2

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

set folder [file join $test_root build tests chain]
file delete -force $folder
file mkdir $folder
set liberty [file join $test_root liberty broscil_typ_1p20V_25C.lib]
set waveform [file join $test_root liberty waveform.tcl]
set verilog [file join $test_root tests cases chain.v]
set deck [file join $test_root tests cases chain.sp]
set fanout_verilog [file join $test_root tests cases fanout_chain.v]
set fanout_deck [file join $test_root tests cases fanout_chain.sp]
set cases [file join $test_root tests cases]

# Build a judged stage from two delays in ns
proc judged {name spice sta} {
    return [dict merge [dict create instance $name] [::broscil::chain::judge_stage $spice $sta]]
}

# Build a timed chain of one stage an edge
# Both edges take the same delays, the path's those of its one stage; the widest net
# carries the inputs given.
proc one_stage_timing {spice sta {inputs 1}} {
    set stage [dict create instance u1 cell sg13g2_inv_1 spice_delay $spice sta_delay $sta]
    set edge [dict create stages [list $stage] spice_total $spice sta_total $sta]
    set widest [::broscil::chain::widest_net [counted_chain [list n1 $inputs]]]
    return [dict create label "0.04 pF" widest $widest edges [dict create rise $edge fall $edge]]
}

# Build a chain with fanout loads
# Counts give each net's number of inputs in path order, the last net being the output;
# a stage from the input port in takes the first net, and one more stage takes each net
# but the last.
proc counted_chain {counts} {
    set nets [concat in [dict keys $counts]]
    set stages {}
    for {set index 1} {$index < [llength $nets]} {incr index} {
        lappend stages [dict create instance u$index from [lindex $nets $index-1] to [lindex $nets $index]]
    }
    set fanouts {}
    dict for {net count} $counts {
        set taken [expr {$net eq [lindex $nets end] ? 0 : 1}]
        for {set extra 1} {$extra <= $count - $taken} {incr extra} {
            lappend fanouts [dict create instance f_${net}_$extra from $net to y_${net}_$extra]
        }
    }
    return [dict create input in output [lindex $nets end] stages $stages fanouts $fanouts]
}

puts "chain.test: judging"

test chain-1.1 {a path error just past 10 % fails and just inside passes, both signs} -body {
    lmap sta {1.1001 1.0999 0.8999 0.9001} {dict get [::broscil::chain::judge_path 1.0 $sta 0.10] pass}
} -result {0 1 0 1}

test chain-1.2 {a path just past 10 % fails the chain, naming the edge} -body {
    set result [::broscil::judge_chain [one_stage_timing 1.0 1.1001]]
    list [dict get $result pass] [llength [dict get $result failures]] \
        [string match "input rise at 0.04 pF: OpenSTA's path, 1.1001 ns, differs from ngspice's, 1.0000 ns, by +10.01 %, past 10 %" [lindex [dict get $result failures] 0]]
} -result {0 2 1}

test chain-1.3 {a path just inside 10 % passes though its stage is past its own bound} -body {
    set result [::broscil::judge_chain [one_stage_timing 1.0 1.0999]]
    list [dict get $result pass] [dict get [lindex [dict get $result edges] 0] worst within] [dict get $result failures]
} -result {1 0 {}}

test chain-1.4 {a stage's bound is 5 % of ngspice's delay, and 2 ps below 40 ps} -body {
    list [format %.6f [dict get [::broscil::chain::judge_stage 0.100 0.100] bound]] \
        [format %.6f [dict get [::broscil::chain::judge_stage 0.030 0.030] bound]] \
        [dict get [::broscil::chain::judge_stage 0.100 0.10499] within] [dict get [::broscil::chain::judge_stage 0.100 0.10501] within] \
        [dict get [::broscil::chain::judge_stage 0.030 0.02801] within] [dict get [::broscil::chain::judge_stage 0.030 0.02799] within]
} -result {0.005000 0.002000 1 0 1 0}

test chain-1.5 {the worst stage is the largest excess in ns, in either order} -body {
    # short: 3 ps off a 2 ps bound, 1 ps past; long: 12 ps off a 10 ps bound, 2 ps past.
    # The short stage is further past by ratio; the excess in ns picks the long one.
    set short [judged short 0.030 0.033]
    set long [judged long 0.200 0.212]
    list [dict get [::broscil::chain::worst [list $short $long]] instance] [dict get [::broscil::chain::worst [list $long $short]] instance]
} -result {long long}

test chain-1.6 {within their bounds, the stage nearest its bound is the worst, in either order} -body {
    # near: 3 ps off a 5 ps bound, 2 ps inside; far: 1 ps off, 4 ps inside.
    set near [judged near 0.100 0.097]
    set far [judged far 0.100 0.101]
    list [dict get [::broscil::chain::worst [list $near $far]] instance] [dict get [::broscil::chain::worst [list $far $near]] instance]
} -result {near near}

test chain-1.7 {a stage delay that is not positive fails} -body {
    ::broscil::chain::judge_stage 0.0 0.1
} -returnCodes error -match glob -result {*stage delay '0.0' ns is not positive}

test chain-1.8 {a net of seven inputs keeps 10 % and one of eight takes 15 %} -body {
    list [::broscil::chain::widest_net [counted_chain {n1 7}]] [::broscil::chain::widest_net [counted_chain {n1 8}]]
} -result {{net n1 inputs 7 bound 0.1} {net n1 inputs 8 bound 0.15}}

test chain-1.9 {the widest net is found in either order, the output and the input port counted, the first of equals kept} -body {
    lmap counts {{n1 3 n2 9 n3 2} {n1 2 n2 9 n3 3} {n1 9 n2 3} {n1 3 n2 9} {n1 5 n2 5} {n1 0}} {
        dict get [::broscil::chain::widest_net [counted_chain $counts]] net
    }
} -result {n2 n2 n1 n2 n1 in}

test chain-1.10 {on a wide net a path just past 15 % fails and just inside passes; on a narrow one 10 % holds} -body {
    list [dict get [::broscil::judge_chain [one_stage_timing 1.0 1.1499 8]] pass] \
        [dict get [::broscil::judge_chain [one_stage_timing 1.0 1.1501 8]] failures] \
        [dict get [::broscil::judge_chain [one_stage_timing 1.0 0.8501 8]] pass] \
        [dict get [::broscil::judge_chain [one_stage_timing 1.0 1.1001 7]] pass]
} -result {1 {{input rise at 0.04 pF: OpenSTA's path, 1.1501 ns, differs from ngspice's, 1.0000 ns, by +15.01 %, past 15 %} {input fall at 0.04 pF: OpenSTA's path, 1.1501 ns, differs from ngspice's, 1.0000 ns, by +15.01 %, past 15 %}} 1 0}

test chain-1.11 {a chain with no stage fails} -body {
    ::broscil::chain::widest_net [counted_chain {}]
} -returnCodes error -match glob -result {*the chain has no stage}

puts "chain.test: setting up sg13g2_inv_1 and sg13g2_nand2_2"
setup_characteriser
::broscil::define_cell -input {A B} -output {Y} -function {Y "!(A&B)"} -template test_ds1 sg13g2_nand2_2
::broscil::read_cells -config signoff/broscil.toml sg13g2_nand2_2

# Read the driver waveform and name both files
# The main job may rewrite either, so the test prints what it read.
namespace eval ::broscil [list source $waveform]
set shape [::broscil::driver_waveform]
puts "chain.test: driver waveform $waveform: [dict get $shape name], from '[dict get $shape source]'"
puts "chain.test:   shares [dict get $shape shares]"
puts "chain.test:   times  [dict get $shape times]"
set liberty_head [lindex [split [::broscil::read_text $liberty] \n] 0]
puts "chain.test: Liberty $liberty, sha256 [string range [sha2::sha256 -hex -file $liberty] 0 15]: $liberty_head"
set chain [::broscil::chain::read_verilog $verilog]
set chain_loads [::broscil::chain::loads $chain {-load 0.04}]

puts "chain.test: reading the chain"

test chain-2.1 {the Verilog reads as eight inverting stages in turn} -body {
    lmap stage [dict get $chain stages] {
        list [dict get $stage instance] [dict get $stage cell] [dict get $stage from] [dict get $stage to] [dict get $stage ties] [dict get $stage sense]
    }
} -result {{u1 sg13g2_inv_1 in n1 {} negative} {u2 sg13g2_nand2_2 n1 n2 {B 1} negative} {u3 sg13g2_inv_1 n2 n3 {} negative} {u4 sg13g2_nand2_2 n3 n4 {B 1} negative} {u5 sg13g2_inv_1 n4 n5 {} negative} {u6 sg13g2_nand2_2 n5 n6 {B 1} negative} {u7 sg13g2_inv_1 n6 n7 {} negative} {u8 sg13g2_nand2_2 n7 out {B 1} negative}}

test chain-2.2 {the deck's stages and loads match the Verilog} -body {
    ::broscil::chain::check_deck $deck $chain $chain_loads
} -result {}

test chain-2.3 {a deck without one stage's line fails} -body {
    set text [::broscil::read_text $deck]
    ::broscil::write_text [file join $folder no_u5.sp] [regsub {\nxu5 [^\n]*} $text {}]
    ::broscil::chain::check_deck [file join $folder no_u5.sp] $chain $chain_loads
} -returnCodes error -match glob -result {*lacks the stage line 'xu5 n5 n4 VDD VSS sg13g2_inv_1'}

test chain-2.4 {a deck without one load fails} -body {
    set text [::broscil::read_text $deck]
    ::broscil::write_text [file join $folder no_load.sp] [regsub {\ncload_n3 [^\n]*} $text {}]
    ::broscil::chain::check_deck [file join $folder no_load.sp] $chain $chain_loads
} -returnCodes error -match glob -result {*lacks the load line 'cload_n3 n3 0 {load_n3}'}

test chain-2.5 {a garbled Verilog connection fails} -body {
    set text [::broscil::read_text $verilog]
    ::broscil::write_text [file join $folder garbled.v] [string map {".A(n3)" ".A(n3"} $text]
    ::broscil::chain::read_verilog [file join $folder garbled.v]
} -returnCodes error -match glob -result {*cannot read the connection*u4}

test chain-2.6 {a stage off the chain fails} -body {
    # u5 takes n2 beside u3; u4's output is then taken by nothing, which makes u4 a
    # fanout load on n3, and the walk finds two takers of n2.
    set text [::broscil::read_text $verilog]
    ::broscil::write_text [file join $folder broken.v] [string map {".A(n4)" ".A(n2)"} $text]
    ::broscil::chain::read_verilog [file join $folder broken.v]
} -returnCodes error -match glob -result {*2 instances take net n2, not one (u3, u5)}

test chain-2.7 {a missing Liberty fails} -body {
    ::broscil::time_chain -liberty [file join $folder missing.lib] -load 0.04 -slew 0.06 -run [file join $folder missing]
} -returnCodes error -match glob -result {*cannot read*missing.lib}

test chain-2.8 {a missing Verilog fails} -body {
    ::broscil::time_chain -liberty $liberty -verilog [file join $folder missing.v] -load 0.04 -slew 0.06 -run [file join $folder missing]
} -returnCodes error -match glob -result {*cannot read*missing.v}

puts "chain.test: reading the fanout chain and its loads"

# Give the fanout chain's loads in pF
# 2 fF on each inner net and 5 fF on out; each fanout load's output takes the one given.
proc fanout_loads {fanout_output} {
    set loads [dict create n1 0.002 n2 0.002 n3 0.002 n4 0.002 out 0.005]
    foreach stage {1 2 3 4 5} {
        foreach number {1 2 3} {
            dict set loads y${stage}_$number $fanout_output
        }
    }
    return $loads
}

# Write the fanout chain's Verilog with one text changed
proc changed_fanout {name from to} {
    set text [::broscil::read_text $::fanout_verilog]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the fanout chain holds no '$from'"
    }
    return [::broscil::write_text [file join $::folder $name] $changed]
}

set fanout_chain [::broscil::chain::read_verilog $fanout_verilog]

test chain-2.9 {the fanout chain reads as 5 stages and 15 fanout loads} -body {
    list [lmap stage [dict get $fanout_chain stages] {list [dict get $stage instance] [dict get $stage from] [dict get $stage to]}] \
        [llength [dict get $fanout_chain fanouts]] \
        [lmap key {instance cell input from output to ties sense} {dict get [lindex [dict get $fanout_chain fanouts] end] $key}]
} -result {{{u1 in n1} {u2 n1 n2} {u3 n2 n3} {u4 n3 n4} {u5 n4 out}} 15 {f5_3 sg13g2_nand2_2 A out Y y5_3 {B 1} negative}}

test chain-2.10 {a fanout load whose output feeds another instance fails} -body {
    # f1_1 then drives f1_2, so it stays a stage beside u2 on n1.
    ::broscil::chain::read_verilog [changed_fanout fed.v "f1_2 (.A(n1)" "f1_2 (.A(y1_1)"]
} -returnCodes error -match glob -result {*2 instances take net n1, not one (u2, f1_1)}

test chain-2.11 {a fanout load on a net off the chain fails} -body {
    ::broscil::chain::read_verilog [changed_fanout stray.v "f3_2 (.A(n3)" "f3_2 (.A(stray)"]
} -returnCodes error -match glob -result {*fanout load f3_2 takes stray, not a net of the chain}

test chain-2.12 {a fanout load's cell is checked as a stage's} -body {
    ::broscil::chain::read_verilog [changed_fanout untied.v "f2_1 (.A(n2), .B(1'b1)" "f2_1 (.A(n2), .B(n1)"]
} -returnCodes error -match glob -result {*f2_1 has 2 inputs that are not tied, not one}

test chain-2.13 {the fanout deck matches the Verilog with its outputs loaded and open} -body {
    ::broscil::chain::check_deck $fanout_deck $fanout_chain [fanout_loads 0.005]
    ::broscil::chain::check_deck $fanout_deck $fanout_chain [fanout_loads 0]
} -result {}

test chain-2.14 {a deck without one fanout load's line fails} -body {
    set text [::broscil::read_text $fanout_deck]
    ::broscil::write_text [file join $folder no_f3_2.sp] [regsub {\nxf3_2 [^\n]*} $text {}]
    ::broscil::chain::check_deck [file join $folder no_f3_2.sp] $fanout_chain [fanout_loads 0.005]
} -returnCodes error -match glob -result {*lacks the fanout line 'xf3_2 y3_2 n3 VDD VDD VSS sg13g2_nand2_2'}

test chain-2.15 {a deck with an instance that the Verilog lacks fails} -body {
    set text [::broscil::read_text $fanout_deck]
    ::broscil::write_text [file join $folder extra.sp] [string map {"\nxf5_3 " "\nxf5_4 y5_3 out VDD VDD VSS sg13g2_nand2_2\nxf5_3 "} $text]
    ::broscil::chain::check_deck [file join $folder extra.sp] $fanout_chain [fanout_loads 0.005]
} -returnCodes error -match glob -result {*has the instance line 'xf5_4 y5_3 out VDD VDD VSS sg13g2_nand2_2', which is no instance of the Verilog}

test chain-2.16 {a deck with a load line for a net given no load fails} -body {
    ::broscil::chain::check_deck $fanout_deck $fanout_chain [dict remove [fanout_loads 0.005] y2_2]
} -returnCodes error -match glob -result {*has the capacitor line 'cload_y2_2 y2_2 0 {load_y2_2}', which is no load given}

test chain-2.17 {a deck without one fanout output's load line fails} -body {
    set text [::broscil::read_text $fanout_deck]
    ::broscil::write_text [file join $folder no_y3_1.sp] [regsub {\ncload_y3_1 [^\n]*} $text {}]
    ::broscil::chain::check_deck [file join $folder no_y3_1.sp] $fanout_chain [fanout_loads 0.005]
} -returnCodes error -match glob -result {*lacks the load line 'cload_y3_1 y3_1 0 {load_y3_1}'}

test chain-2.18 {a deck that gives one instance line twice fails} -body {
    set text [::broscil::read_text $deck]
    ::broscil::write_text [file join $folder twice.sp] [string map {"\nxu5 " "\nxu5 n5 n4 VDD VSS sg13g2_inv_1\nxu5 "} $text]
    ::broscil::chain::check_deck [file join $folder twice.sp] $chain $chain_loads
} -returnCodes error -match glob -result {*has 9 instance and 8 capacitor lines for 8 instances and 8 loads}

test chain-2.19 {-load puts its load on every stage's output} -body {
    ::broscil::chain::loads $fanout_chain {-load 0.04}
} -result {n1 0.04 n2 0.04 n3 0.04 n4 0.04 out 0.04}

test chain-2.20 {-loads takes zero and fails just below it} -body {
    list [::broscil::chain::loads $fanout_chain {-loads {n1 0 y1_1 0.005}}] \
        [catch {::broscil::chain::loads $fanout_chain {-loads {n1 -1e-9}}} message] $message
} -result {{n1 0 y1_1 0.005} 1 {time_chain: -loads gives n1 '-1e-9' pF, not a number of at least 0}}

test chain-2.21 {-load and -loads together fail} -body {
    ::broscil::time_chain -liberty $liberty -verilog $fanout_verilog -deck $fanout_deck -load 0.04 -loads [fanout_loads 0.005] \
        -slew 0.05 -run [file join $folder both]
} -returnCodes error -match glob -result {*give one of -load and -loads, not -load and -loads}

test chain-2.22 {neither -load nor -loads fails} -body {
    ::broscil::time_chain -liberty $liberty -verilog $fanout_verilog -deck $fanout_deck -slew 0.05 -run [file join $folder neither]
} -returnCodes error -match glob -result {*give one of -load and -loads, not neither}

test chain-2.23 {a load on a net that no stage or fanout load drives fails} -body {
    list [catch {::broscil::chain::loads $fanout_chain {-loads {n1 0.002 in 0.002}}} message] $message \
        [catch {::broscil::chain::loads $chain {-loads {y1_1 0.005}}} message] $message
} -result {1 {time_chain: -loads gives a load to in, which no stage or fanout load drives} 1 {time_chain: -loads gives a load to y1_1, which no stage or fanout load drives}}

test chain-2.24 {a garbled load fails} -body {
    lmap loads {{n1 0.002 n2} {n1 2fF} {n1 0.002 n1 0.003} {} "n1 \{0.002"} {
        catch {::broscil::chain::loads $fanout_chain [list -loads $loads]} message
        string range $message 0 30
    }
} -result {{time_chain: -loads must be net } {time_chain: -loads gives n1 '2f} {time_chain: -loads must be net } {time_chain: -loads must be net } {time_chain: -loads must be net }}

test chain-2.25 {-loads without a label are named by their range, unequal loads in either order} -body {
    list [::broscil::chain::label {} {n1 0.002 y1_1 0.005 y1_2 0}] [::broscil::chain::label {} {y1_2 0 y1_1 0.005 n1 0.002}] \
        [::broscil::chain::label {-load 0.04} {}] [::broscil::chain::label {-label open -load 0.04} {}]
} -result {{loads of 0 to 0.005 pF on 3 nets} {loads of 0 to 0.005 pF on 3 nets} {0.04 pF} open}

test chain-2.26 {each case's widest net and the path bound it sets} -body {
    lmap name {bare_chain_2 fanout_chain five_chain wide_chain twelve_chain} {
        dict values [::broscil::chain::widest_net [::broscil::chain::read_verilog [file join $cases $name.v]]]
    }
} -result {{in 1 0.1} {n1 4 0.1} {n1 6 0.1} {n1 9 0.15} {n1 13 0.15}}

puts "chain.test: reading OpenSTA's report"

# Write report_checks' two paths as OpenSTA prints them
# Stage k takes 0.1 + 0.01 k ns; every output pin carries 0.045 pF and a 0.1 ns slew.
# Change maps one text to another in the result.
proc sta_report {{change {}}} {
    set lines {}
    foreach edge {rise fall} {
        set sense [expr {$edge eq "rise" ? "^" : "v"}]
        lappend lines "broscil: path $edge" "Startpoint: in (input port)" "Endpoint: out (output port)" \
            "Path Group: unconstrained" "Path Type: max" "" \
            "        Cap        Slew       Delay        Time   Description" [string repeat - 87] \
            "                           0.000000    0.000000 $sense input external delay" \
            "   0.003095    0.060000    0.000000    0.000000 $sense in (in)"
        set time 0.0
        foreach number {1 2 3 4 5 6 7 8} {
            set cell [expr {$number % 2 ? "sg13g2_inv_1" : "sg13g2_nand2_2"}]
            lappend lines [format "               0.%06d    0.000000    %.6f %s u%d/A (%s)" [expr {$number == 1 ? 60000 : 100000}] $time $sense $number $cell]
            set delay [expr {0.1 + 0.01 * $number}]
            set time [expr {$time + $delay}]
            set sense [expr {$sense eq "^" ? "v" : "^"}]
            lappend lines [format "   0.045000    0.100000    %.6f    %.6f %s u%d/Y (%s)" $delay $time $sense $number $cell]
        }
        lappend lines [format "               0.100000    0.000000    %.6f %s out (out)" $time $sense] \
            [format "                                       %.6f   data arrival time" $time] \
            [string repeat - 87] "(Path is unconstrained)" "" ""
    }
    return [string map $change [join $lines \n]]
}

test chain-3.1 {each stage's delay, slew and load are read from its pins} -body {
    set result [::broscil::chain::read_sta [sta_report] test.log $chain $chain_loads 0.06]
    list [lmap stage [dict get $result fall stages] {format %.3f [dict get $stage delay]}] \
        [format %.3f [dict get $result rise total]] [dict get [lindex [dict get $result rise stages] 0] slew] [dict get [lindex [dict get $result rise stages] 7] cap]
} -result {{0.110 0.120 0.130 0.140 0.150 0.160 0.170 0.180} 1.160 0.100000 0.045000}

test chain-3.2 {a line that does not parse fails} -body {
    ::broscil::chain::read_sta [sta_report {"Path Type: max" "Path Type: max\nsomething else"}] test.log $chain $chain_loads 0.06
} -returnCodes error -match glob -result {*test.log line 6 cannot be read: something else}

test chain-3.3 {a figure that is not a number fails} -body {
    ::broscil::chain::read_sta [sta_report {"0.130000 " "0.13x000 "}] test.log $chain $chain_loads 0.06
} -returnCodes error -match glob -result {*has '0.13x000', not a number}

test chain-3.4 {a missing stage fails} -body {
    set text [sta_report]
    regsub -all {\n[^\n]*u5/Y \(sg13g2_inv_1\)} $text {} text
    ::broscil::chain::read_sta $text test.log $chain $chain_loads 0.06
} -returnCodes error -match glob -result {*rise path has no arrival at u5/Y}

test chain-3.5 {a warning fails} -body {
    ::broscil::chain::read_sta "Warning: chain.v line 3, module sg13g2_inv_1 not found.\n[sta_report]" test.log $chain $chain_loads 0.06
} -returnCodes error -match glob -result {*1 warning or error lines*}

test chain-3.6 {a missing path fails} -body {
    set text [sta_report]
    ::broscil::chain::read_sta [string range $text 0 [string first "broscil: path fall" $text]-1] test.log $chain $chain_loads 0.06
} -returnCodes error -match glob -result {*has no fall path with its arrival}

test chain-3.7 {a load below the one set fails} -body {
    ::broscil::chain::read_sta [sta_report] test.log $chain [::broscil::chain::loads $chain {-load 0.05}] 0.06
} -returnCodes error -match glob -result {*loads u1/Y with '0.045000' pF, not at least 0.05}

test chain-3.8 {each stage's load is held against its own net's load} -body {
    # Every output pin carries 0.045 pF: equal passes, 1 fF more on out alone fails at u8.
    set equal [::broscil::chain::read_sta [sta_report] test.log $chain [dict merge $chain_loads {n1 0.045 out 0.045}] 0.06]
    set open [::broscil::chain::read_sta [sta_report] test.log $chain [dict remove $chain_loads n4] 0.06]
    list [format %.3f [dict get $equal rise total]] [format %.3f [dict get $open rise total]] \
        [catch {::broscil::chain::read_sta [sta_report] test.log $chain [dict merge $chain_loads {out 0.046}] 0.06} message] $message
} -result {1.160 1.160 1 {time_chain: test.log loads u8/Y with '0.045000' pF, not at least 0.046}}

test chain-3.9 {OpenSTA's script sets each net's own load} -body {
    set script [::broscil::chain::sta_script lib.lib chain.v $fanout_chain [fanout_loads 0.005] "fanout chain" 0.05]
    list [llength [lsearch -all [split $script \n] set_load*]] [lsearch -inline -all [split $script \n] {set_load * \[get_nets n[14]\]}] \
        [lsearch -inline [split $script \n] {*get_nets out*}] [lsearch -inline [split $script \n] {*get_nets y5_3*}] \
        [lsearch -inline [split $script \n] set_input_transition*]
} -result {20 {{set_load 0.002 [get_nets n1]} {set_load 0.002 [get_nets n4]}} {set_load 0.005 [get_nets out]} {set_load 0.005 [get_nets y5_3]} {set_input_transition 0.05 [get_ports in]}}

puts "chain.test: reading ngspice's measures"

# Make every measure of the chain
# Each stage takes 50 ps and each net's slew is 60 ps, in seconds as ngspice prints them;
# every net ends at its rail, the fanout loads' outputs too. Change gives values that
# replace or, when empty, remove measures; the chain is chain.v's unless given.
proc spice_values {{change {}} {chain ""}} {
    if {$chain eq ""} {
        set chain $::chain
    }
    set values [dict create]
    foreach edge {rise fall} {
        foreach stage [dict get $chain stages] {
            dict set values ${edge}_delay_[dict get $stage instance] 5.00000e-11
        }
        foreach net [concat in [lmap stage [dict get $chain stages] {dict get $stage to}]] {
            dict set values ${edge}_slew_$net 6.00000e-11
        }
        dict for {net direction} [::broscil::chain::net_directions $chain $edge] {
            dict set values settled_${edge}_$net [expr {$direction eq "rise" ? 1.2 : 0.0}]
        }
        dict set values ${edge}_path 4.00000e-10
    }
    dict for {name value} $change {
        if {$value eq ""} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    return $values
}

test chain-4.1 {each stage's delay and slew and the path's delay are read in ns} -body {
    set result [::broscil::chain::spice_figures [spice_values] $chain 1.2 0.06 test]
    list [lsort -unique [lmap stage [dict get $result fall stages] {format %.6f [dict get $stage delay]}]] \
        [lsort -unique [lmap stage [dict get $result rise stages] {format %.6f [dict get $stage slew]}]] \
        [format %.6f [dict get $result rise total]] [format %.6f [dict get $result fall input_slew]]
} -result {0.050000 0.060000 0.400000 0.060000}

test chain-4.2 {a missing measure fails} -body {
    ::broscil::chain::spice_figures [spice_values {fall_delay_u6 {}}] $chain 1.2 0.06 test
} -returnCodes error -match glob -result {*test has no number for the measure fall_delay_u6}

test chain-4.3 {a net off its rail before the next edge fails} -body {
    ::broscil::chain::spice_figures [spice_values {settled_rise_n7 0.0121}] $chain 1.2 0.06 test
} -returnCodes error -match glob -result {*net n7 is at 0.0121 V before the next edge*too short}

test chain-4.4 {an input slew past 1 % off fails} -body {
    ::broscil::chain::spice_figures [spice_values {rise_slew_in 6.07e-11}] $chain 1.2 0.06 test
} -returnCodes error -match glob -result {*the input's rise slew is 0.0607 ns, not 0.06 ns}

test chain-4.5 {the deck measures each stage from its input's threshold to its output's} -body {
    set shape [::broscil::driver_waveform]
    set levels [::broscil::chain::levels [::broscil::libread::read $liberty] $liberty [::broscil::current_corner]]
    lassign [::broscil::chain::deck $deck $chain [::broscil::current_corner] $shape 0.06 $chain_loads "0.04 pF" 0.001 {0.05 2.0 4.0} $levels] text names
    list [llength $names] [lsearch -inline -glob [split $text \n] {.meas tran fall_delay_u2 *}] \
        [lsearch -inline -glob [split $text \n] {.meas tran rise_slew_n1 *}] [regexp {@[A-Z0-9_]+@} $text]
} -result {54 {.meas tran fall_delay_u2 trig v(n1) val=0.6 td=2.000000e-09 rise=1 targ v(n2) val=0.6 td=2.000000e-09 fall=1} {.meas tran rise_slew_n1 trig v(n1) val=0.96 td=5.000000e-11 fall=1 targ v(n1) val=0.24 td=5.000000e-11 fall=1} 0}

test chain-4.9 {the deck gives each net its own load and reads every fanout output before the next edge} -body {
    set levels [::broscil::chain::levels [::broscil::libread::read $liberty] $liberty [::broscil::current_corner]]
    lassign [::broscil::chain::deck $fanout_deck $fanout_chain [::broscil::current_corner] $shape 0.05 [fanout_loads 0] "open" 0.001 {0.05 2.0 4.0} $levels] text names
    set lines [split $text \n]
    list [llength $names] [lindex $lines 0] [lsearch -inline $lines {.param load_n4=*}] [lsearch -inline $lines {.param load_out=*}] \
        [lsearch -inline $lines {.param load_y5_3=*}] [llength [lsearch -all $lines {.meas tran settled_*}]] \
        [lsearch -inline $lines {.meas tran settled_rise_y5_3 *}] [lsearch -inline $lines {.meas tran settled_fall_y1_1 *}] \
        [llength [lsearch -all $lines {.subckt *}]]
} -result {66 {* Chain test: five sg13g2_inv_1 in series, each output with three sg13g2_nand2_2 fanout loads, open} {.param load_n4=2.000000e-15} {.param load_out=5.000000e-15} {.param load_y5_3=0.000000e+00} 42 {.meas tran settled_rise_y5_3 find v(y5_3) at=2.000000e-09} {.meas tran settled_fall_y1_1 find v(y1_1) at=3.999000e-09} 2}

test chain-4.10 {a fanout output off its rail before the next edge fails, either edge} -body {
    # After the input's rise out falls, so y5_3 rises; after its fall n1 rises, so y1_1 falls.
    list [catch {::broscil::chain::spice_figures [spice_values {settled_rise_y5_3 1.1879} $fanout_chain] $fanout_chain 1.2 0.06 test} message] $message \
        [catch {::broscil::chain::spice_figures [spice_values {settled_fall_y1_1 0.0121} $fanout_chain] $fanout_chain 1.2 0.06 test} message] $message \
        [dict size [::broscil::chain::spice_figures [spice_values {settled_rise_y5_3 1.1881} $fanout_chain] $fanout_chain 1.2 0.06 test]]
} -result {1 {time_chain: test: after the input's rise, net y5_3 is at 1.188 V before the next edge, not within 1.0 % of 1.2 V; the window is too short} 1 {time_chain: test: after the input's fall, net y1_1 is at 0.0121 V before the next edge, not within 1.0 % of 0.0 V; the window is too short} 2}

puts "chain.test: timing the chains in ngspice and OpenSTA"

# Read the committed Liberty with one attribute changed
proc changed_library {from to} {
    set text [string map [list $from $to] [::broscil::read_text $::liberty]]
    if {$text eq [::broscil::read_text $::liberty]} {
        error "the Liberty holds no '$from'"
    }
    set path [file join $::folder changed.lib]
    ::broscil::write_text $path $text
    return [list [::broscil::libread::read $path] $path]
}

test chain-4.6 {a Liberty whose slew threshold is not the characteriser's fails} -body {
    lassign [changed_library "slew_lower_threshold_pct_rise : 20;" "slew_lower_threshold_pct_rise : 30;"] library path
    ::broscil::chain::levels $library $path [::broscil::current_corner]
} -returnCodes error -match glob -result {*slew_lower_rise is 0.3, the characteriser's 0.2}

test chain-4.7 {a Liberty with a slew derate fails} -body {
    lassign [changed_library "slew_derate_from_library : 1;" "slew_derate_from_library : 0.5;"] library path
    ::broscil::chain::levels $library $path [::broscil::current_corner]
} -returnCodes error -match glob -result {*slew derate is 0.5, not 1}

test chain-4.8 {a Liberty of another voltage fails} -body {
    lassign [changed_library "nom_voltage : 1.2;" "nom_voltage : 1.08;"] library path
    ::broscil::chain::levels $library $path [::broscil::current_corner]
} -returnCodes error -match glob -result {*nom_voltage is not the corner's 1.2}

# Print a timed chain
# Every stage's error against its bound, the worst stage and the path, for each edge.
proc print_timing {timing judged} {
    set label [dict get $timing label]
    set halving [dict get $timing halving]
    puts [format "chain.test: %s: step %.4f ps; halving it moves a stage delay by at most %.4f ps (%s after the input's %s)" \
        $label [expr {1e3 * [dict get $timing step]}] [expr {1e3 * abs([dict get $halving change])}] [dict get $halving stage] [dict get $halving edge]]
    foreach entry [dict get $judged edges] {
        set edge [dict get $entry edge]
        set path [dict get $entry path]
        puts [format "chain.test: %s, input %s (ngspice input slew %.2f ps): path ngspice %.4f ns, OpenSTA %.4f ns, error %+.2f %% against %.0f %% (widest net %s, %d inputs): %s" \
            $label $edge [expr {1e3 * [dict get $timing edges $edge input_slew]}] [dict get $path spice] [dict get $path sta] \
            [expr {100.0 * [dict get $path error]}] [expr {100.0 * [dict get $path bound]}] \
            [dict get $timing widest net] [dict get $timing widest inputs] [expr {[dict get $path pass] ? "pass" : "FAIL"}]]
        foreach stage [dict get $entry stages] {
            puts [format "chain.test:   %s %-14s %s->%s delay %7.2f / %7.2f ps, error %+6.2f ps (%+6.2f %%) against %5.2f ps%s; slew %7.2f / %7.2f ps" \
                [dict get $stage instance] [dict get $stage cell] [dict get $stage input_edge] [dict get $stage output_edge] \
                [expr {1e3 * [dict get $stage spice_delay]}] [expr {1e3 * [dict get $stage sta_delay]}] \
                [expr {1e3 * [dict get $stage error]}] [expr {100.0 * [dict get $stage relative]}] [expr {1e3 * [dict get $stage bound]}] \
                [expr {[dict get $stage within] ? "" : " (past)"}] [expr {1e3 * [dict get $stage spice_slew]}] [expr {1e3 * [dict get $stage sta_slew]}]]
        }
        set worst [dict get $entry worst]
        puts [format "chain.test:   worst stage %s: error %+.2f ps (%+.2f %%), %.2f ps %s its %.2f ps bound" \
            [dict get $worst instance] [expr {1e3 * [dict get $worst error]}] [expr {100.0 * [dict get $worst relative]}] \
            [expr {1e3 * abs([dict get $worst excess])}] [expr {[dict get $worst excess] > 0 ? "past" : "inside"}] [expr {1e3 * [dict get $worst bound]}]]
    }
}

foreach {number femtofarads} {1 5 2 40 3 150} {
    test chain-5.$number "at $femtofarads fF a stage and 60 ps in, both paths lie within 10 % of ngspice" -body {
        set timing [::broscil::time_chain -liberty $liberty -load [expr {$femtofarads * 1e-3}] -slew 0.06 -run [file join $folder run]]
        set judged [::broscil::judge_chain $timing]
        print_timing $timing $judged
        dict get $judged failures
    } -result {}
}

puts "chain.test: timing the fanout chain at each corner"

# Name the corners and time one chain on a corner's committed Liberty
# The corner is set in each row's setup and put back to typ in its cleanup, even when
# the row fails. Each case runs in its own folder, the case's name unless run is given.
# Returns the path failures.
set corners {
    typ_1p20V_25C   {tt 1.2 25}
    slow_1p08V_125C {ss 1.08 125}
    fast_1p32V_m40C {ff 1.32 -40}
}
proc time_at_corner {corner name loads label slew {run ""}} {
    if {$run eq ""} {
        set run $name
    }
    set corner_liberty [file join $::test_root liberty broscil_$corner.lib]
    puts "chain.test: $corner: Liberty $corner_liberty, sha256 [string range [sha2::sha256 -hex -file $corner_liberty] 0 15]"
    set timing [::broscil::time_chain -liberty $corner_liberty -verilog [file join $::cases $name.v] \
        -deck [file join $::cases $name.sp] -loads $loads -label "$corner, $label" -slew $slew \
        -run [file join $::folder $run $corner]]
    set judged [::broscil::judge_chain $timing]
    print_timing $timing $judged
    return [dict get $judged failures]
}

# Time the fanout chain at each corner, its fanout outputs loaded and open
# Five inverters, three NAND2 inputs on each output, 2 fF on each inner net and 5 fF on
# out, the input at 50 ps.
set number 0
foreach {corner condition} $corners {
    foreach {variant fanout_output} {"NAND outputs 5 fF" 0.005 "NAND outputs open" 0} {
        incr number
        test chain-6.$number "at $corner, the fanout chain with $variant: both paths lie within 10 % of ngspice" -setup {
            lassign $condition process voltage temperature
            ::broscil::set_operating_condition $corner -process $process -voltage $voltage -temperature $temperature
        } -body {
            time_at_corner $corner fanout_chain [fanout_loads $fanout_output] "fanout chain, $variant" 0.05
        } -cleanup {
            ::broscil::set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
        } -result {}
    }
}

puts "chain.test: timing single inputs on bare nets and five to twelve inputs a net at each corner"

# Give every net of a case its load in pF
# Wire goes on the inner nets n1 to n4, output on each NAND output and out on out.
proc case_loads {name wire output out} {
    set chain [::broscil::chain::read_verilog [file join $::cases $name.v]]
    set loads [dict create]
    foreach instance [concat [dict get $chain stages] [dict get $chain fanouts]] {
        set net [dict get $instance to]
        if {$net in {n1 n2 n3 n4}} {
            dict set loads $net $wire
        } elseif {$net eq "out"} {
            dict set loads $net $out
        } else {
            dict set loads $net $output
        }
    }
    return $loads
}

# Time each case at each corner
# Each case is one step either side of the fanout chain: one sg13g2_nand2_2 A input on
# each bare net (a nand2_2 ring on structure 0), or five, eight and twelve sg13g2_nand2_2
# A inputs on each net of five sg13g2_inv_1. Loads are wire, NAND output and out in pF.
# Rows read their corner's committed Liberty; each title names the bound that the
# case's widest net sets.
set numbers [dict create 7 0 8 0]
foreach {corner condition} $corners {
    foreach {group name slew loads variant} {
        7 bare_chain_2 0.05 {0 0 0} "two sg13g2_nand2_2 on bare nets, 50 ps in"
        7 bare_chain_2 0.15 {0 0 0} "two sg13g2_nand2_2 on bare nets, 150 ps in"
        7 bare_chain_3 0.15 {0 0 0} "three sg13g2_nand2_2 on bare nets, 150 ps in"
        7 bare_chain_5 0.10 {0 0 0} "five sg13g2_nand2_2 on bare nets, 100 ps in"
        8 wide_chain 0.05 {0.002 0.005 0.005} "eight NAND inputs a net, outputs 5 fF, 2 fF wire, 50 ps in"
        8 five_chain 0.05 {0 0 0} "five NAND inputs a net, outputs open, no wire, 50 ps in"
        8 wide_chain 0.05 {0 0 0.005} "eight NAND inputs a net, outputs open, no wire, out 5 fF, 50 ps in"
        8 twelve_chain 0.05 {0 0 0.005} "twelve NAND inputs a net, outputs open, no wire, out 5 fF, 50 ps in"
    } {
        set run [join [concat $name $loads] _]
        set bound [dict get [::broscil::chain::widest_net [::broscil::chain::read_verilog [file join $cases $name.v]]] bound]
        dict incr numbers $group
        test chain-$group.[dict get $numbers $group] "at $corner, $variant: both paths lie within [format %.0f [expr {100 * $bound}]] % of ngspice" -setup {
            lassign $condition process voltage temperature
            ::broscil::set_operating_condition $corner -process $process -voltage $voltage -temperature $temperature
        } -body {
            time_at_corner $corner $name [case_loads $name {*}$loads] $variant $slew $run
        } -cleanup {
            ::broscil::set_operating_condition typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
        } -result {}
    }
}

cleanupTests
