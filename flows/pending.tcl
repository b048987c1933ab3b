# Pending list: print it and refuse accuracy rows
#
# bin/broscil flows/pending.tcl ?FILE?   default signoff/pending

set path [expr {[llength $argv] ? [lindex $argv 0] : "signoff/pending"}]
set rows [::broscil::pending::read $path]

# Print every row
::broscil::say "pending: [llength $rows] rows in $path"
foreach row $rows {
    lassign $row key reason
    ::broscil::say [format "  %-44s %s" $key $reason]
}

# Refuse accuracy checks
# An accuracy gate fails CI when missed, so it may stand on the list only as a part not built yet.
set accuracy [::broscil::pending::accuracy_rows $rows]
if {[llength $accuracy]} {
    foreach row $accuracy {
        ::broscil::say "pending: accuracy check on the list: [lindex $row 0]"
    }
    ::broscil::fail "pending: [llength $accuracy] rows name an accuracy check"
}
::broscil::say "pending: no row names an accuracy check"
