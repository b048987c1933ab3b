# Magic capacitance extraction of the structures

# Load the technology
# extract_structures sets tech_file, gds_file and cells before sourcing this script; an
# empty tech_file keeps the kit's technology that the kit's magicrc loaded.
if {$tech_file ne ""} {
    tech load $tech_file
    puts "capacitance.tcl: technology [tech filename]"

    # Stop before any netlist when the load did not take
    # extract_structures then finds no netlist and fails.
    if {[file normalize [tech filename]] ne [file normalize $tech_file]} {
        puts "capacitance.tcl: Magic kept [tech filename], not $tech_file"
        quit -noprompt
    }
}

# Read the layout
gds read $gds_file

# Extract each structure
# cthresh 0 keeps every capacitor; the signal's coupling to grounded nets stays a capacitor
# to that net, which Broscil counts as ground.
foreach cell $cells {
    load $cell
    select top cell
    extract do local
    extract all
    ext2spice cthresh 0
    ext2spice -o $cell.spice
    puts "capacitance.tcl: extracted $cell"
}
puts "capacitance.tcl: [llength $cells] cells done"
quit -noprompt
