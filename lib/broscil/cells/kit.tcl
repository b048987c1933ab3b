# Process kit and operating conditions

namespace eval ::broscil {
    namespace export load_kit set_operating_condition
    variable kit
    array set kit {}
    variable corners
    array set corners {}
    variable corner ""
}

# Load a process kit
# The kit must lie under $PDK_ROOT with every file that characterisation reads.
proc ::broscil::load_kit {args} {
    variable kit
    lassign [parse_args load_kit $args {-root} {}] options positional
    if {[llength $positional] != 1} {
        fail "load_kit: give one kit name, as in 'load_kit ihp-sg13g2'"
    }
    set name [lindex $positional 0]
    if {[dict exists $options -root]} {
        set base [dict get $options -root]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set base $::env(PDK_ROOT)
    } else {
        fail "load_kit: PDK_ROOT is not set and no -root was given" KIT
    }
    set top [file join $base $name]
    if {![file isdirectory $top]} {
        fail "load_kit: kit $name not found: $top is not a folder" KIT
    }
    if {$name ne "ihp-sg13g2"} {
        fail "load_kit: kit $name has no Broscil set-up; only ihp-sg13g2 is supported" KIT
    }

    # List the files characterisation reads
    set cells [file join $top libs.ref sg13g2_stdcell]
    set files [dict create \
        spiceinit [file join $top libs.tech ngspice .spiceinit] \
        models [file join $top libs.tech ngspice models cornerMOSlv.lib] \
        spice [file join $cells spice sg13g2_stdcell.spice] \
        lef [file join $cells lef sg13g2_stdcell.lef] \
        gds [file join $cells gds sg13g2_stdcell.gds] \
        verilog [file join $cells verilog sg13g2_stdcell.v] \
        itf [file join $top libs.tech parasitics itf sg13g2_typ.itf] \
        magicrc [file join $top libs.tech magic ihp-sg13g2.magicrc] \
        magic_tech [file join $top libs.tech magic ihp-sg13g2.tech] \
        magic_extract [file join $top libs.tech magic ihp-sg13g2-extract.tech] \
        drc [file join $top libs.tech klayout tech drc run_drc.py]]
    dict for {role path} $files {
        if {![file readable $path]} {
            fail "load_kit: kit $name lacks its $role file $path" KIT
        }
    }

    # List the files every simulation loads
    # The job key hashes them, so a changed model makes new jobs.
    set simulation [list [dict get $files spiceinit]]
    foreach pattern {models/cornerMOSlv.lib models/sg13g2_moslv_*.lib osdi/*.osdi} {
        set found [lsort [glob -nocomplain [file join $top libs.tech ngspice $pattern]]]
        if {[llength $found] == 0} {
            fail "load_kit: kit $name has no libs.tech/ngspice/$pattern" KIT
        }
        lappend simulation {*}$found
    }

    # Read cell areas from the LEF
    set areas [dict create]
    set macro ""
    foreach line [split [read_text [dict get $files lef]] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
            continue
        }
        if {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            dict set areas $macro [expr {$width * $height}]
        }
        if {[regexp {^\s*END\s+(\S+)} $line -> ended] && $ended eq $macro} {
            set macro ""
        }
    }

    # Read subcircuit names from the kit SPICE
    set subcircuits {}
    foreach line [split [read_text [dict get $files spice]] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> subcircuit]} {
            lappend subcircuits $subcircuit
        }
    }

    # Read the interconnect stack
    set stack [itf::read [dict get $files itf]]

    array unset kit
    set kit(name) $name
    set kit(stack) $stack
    set kit(root) $top
    set kit(files) $files
    set kit(areas) $areas
    set kit(subcircuits) $subcircuits
    set kit(simulation) $simulation
    say "kit $name: [dict size $areas] cells in the LEF, [llength $subcircuits] subcircuits"
    return $name
}

# Check that the kit has a cell
proc ::broscil::kit_cell {cell} {
    variable kit
    if {![info exists kit(name)]} {
        fail "no kit loaded; call load_kit first" KIT
    }
    if {![dict exists $kit(areas) $cell]} {
        fail "kit $kit(name) has no cell $cell in its LEF" KIT
    }
    if {$cell ni $kit(subcircuits)} {
        fail "kit $kit(name) has no subcircuit $cell in its SPICE" KIT
    }
    return [dict get $kit(areas) $cell]
}

# Return a kit file by role
proc ::broscil::kit_file {role} {
    variable kit
    if {![info exists kit(name)]} {
        fail "no kit loaded; call load_kit first" KIT
    }
    return [dict get $kit(files) $role]
}

# Return the kit's interconnect stack
proc ::broscil::kit_stack {} {
    variable kit
    if {![info exists kit(name)]} {
        fail "no kit loaded; call load_kit first" KIT
    }
    return $kit(stack)
}

# Return the kit's root and simulation files
proc ::broscil::kit_simulation {} {
    variable kit
    if {![info exists kit(name)]} {
        fail "no kit loaded; call load_kit first" KIT
    }
    return [list [file dirname $kit(root)] $kit(name) $kit(simulation)]
}

# Define an operating condition
proc ::broscil::set_operating_condition {args} {
    variable corners
    variable corner
    lassign [parse_args set_operating_condition $args {-process -voltage -temperature} {}] options positional
    if {[llength $positional] != 1} {
        fail "set_operating_condition: give one corner name"
    }
    set name [lindex $positional 0]
    foreach key {-process -voltage -temperature} {
        if {![dict exists $options $key]} {
            fail "set_operating_condition: $name needs $key"
        }
    }
    set process [dict get $options -process]
    if {$process ni {tt ss ff sf fs}} {
        fail "set_operating_condition: process must be one of tt ss ff sf fs, not '$process'"
    }
    check_positive set_operating_condition -voltage [dict get $options -voltage]
    check_number set_operating_condition -temperature [dict get $options -temperature]
    set corners($name) [dict create name $name process $process \
        voltage [dict get $options -voltage] temperature [dict get $options -temperature]]
    set corner $name
    return $name
}

# Return the current operating condition
proc ::broscil::current_corner {} {
    variable corners
    variable corner
    if {$corner eq ""} {
        fail "no operating condition; call set_operating_condition first"
    }
    return $corners($corner)
}

# namespace ::broscil
