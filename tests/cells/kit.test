# Kit loading and cell lookup

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

test kit-1.1 {the made-up kit nokit fails} -body {
    ::broscil::load_kit nokit
} -returnCodes error -match glob -result {load_kit: kit nokit not found: * is not a folder}

test kit-1.2 {a kit folder without its files fails} -setup {
    set fake [file join $test_root build tests fake_kits]
    file mkdir [file join $fake ihp-sg13g2]
} -body {
    ::broscil::load_kit -root $fake ihp-sg13g2
} -returnCodes error -match glob -result {load_kit: kit ihp-sg13g2 lacks its spiceinit file *}

test kit-1.3 {no PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::broscil::load_kit ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {load_kit: PDK_ROOT is not set and no -root was given}

test kit-1.4 {the kit loads and gives the LEF area} -body {
    ::broscil::load_kit ihp-sg13g2
    ::broscil::kit_cell sg13g2_inv_1
} -match near -result {5.4432 1e-9}

test kit-1.5 {a cell the kit lacks fails} -body {
    ::broscil::kit_cell sg13g2_nocell_1
} -returnCodes error -result {kit ihp-sg13g2 has no cell sg13g2_nocell_1 in its LEF}

test corner-1.1 {a negative temperature is a value, not a key} -body {
    ::broscil::set_operating_condition cold -process ff -voltage 1.32 -temperature -40
    dict get [::broscil::current_corner] temperature
} -result -40

test corner-1.2 {an unknown process fails} -body {
    ::broscil::set_operating_condition odd -process xx -voltage 1.2 -temperature 25
} -returnCodes error -match glob -result {*process must be one of tt ss ff sf fs, not 'xx'}

test var-1.1 {an unknown variable fails} -body {
    ::broscil::set_var delay_inp_middle 0.5
} -returnCodes error -match glob -result {set_var: unknown variable delay_inp_middle*}

test var-1.2 {an unset variable fails} -body {
    ::broscil::get_var slew_lower_rise
} -returnCodes error -match glob -result {get_var: slew_lower_rise is not set*}

cleanupTests
