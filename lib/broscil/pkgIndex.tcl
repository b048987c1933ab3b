# Broscil package index
package ifneeded broscil 0.1 [list source [file join $dir broscil.tcl]]
