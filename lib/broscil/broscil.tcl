# Broscil package

namespace eval ::broscil {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable version 0.1
}

# Load one file a step
foreach part {util itf laplace kit cells jobs decks measure table waveform char liberty libread pending report spef structures extract closedform sidewall reduce chain ranges rings} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide broscil $::broscil::version
