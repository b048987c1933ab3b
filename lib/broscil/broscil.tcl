# Broscil package

namespace eval ::broscil {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable version 0.1

    # Name the package's files: a folder a stage, a file a step, in the flow's order
    # Each file creates every namespace it defines procedures in, so no file needs another
    # loaded first.
    variable parts {
        common      {util sources measure jobs report pending}
        cells       {itf kit cells netlist}
        library     {decks table waveform char liberty libread ranges chain report}
        structures  {laplace spef structures extract closedform closedform_report sidewall report}
        reduction   {pi_model ceff reduced_spef playback report}
        rings       {rings table report}
    }
}

# Load one file a step
foreach {folder files} $::broscil::parts {
    foreach file $files {
        source [file join [file dirname [info script]] $folder $file.tcl]
    }
}

package provide broscil $::broscil::version
