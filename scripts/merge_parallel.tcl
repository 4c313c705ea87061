# writes an extracted netlist with its parallel MOS devices merged: merge_parallel.tcl IN OUT
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cresmo

if {[llength $argv] != 2} {
    puts stderr "usage: merge_parallel.tcl IN OUT"
    exit 2
}
lassign $argv source target
if {[catch {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set merged [cresmo::merge_parallel $text]
    set channel [open $target w]
    puts -nonewline $channel $merged
    close $channel
} message]} {
    puts stderr "merge_parallel: $message"
    exit 1
}
