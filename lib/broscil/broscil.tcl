# Broscil package

namespace eval ::broscil {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable version 0.1

    # Name the package's files: a folder a stage, a file a step, in load order
    # A file's namespace must exist before another file defines a procedure in it, so
    # each folder's first file creates its namespace.
    variable parts {
        common      {util sources jobs report pending}
        cells       {itf kit cells}
        library     {decks measure table waveform char liberty libread ranges chain report}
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
