# prints VALUE if it is an argument of KIND (amplitude, samples, jobs), or stops with the reason
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cresmo

if {[llength $argv] != 2 || [catch {cresmo::check_argument {*}$argv} value]} {
    puts stderr "make: [expr {[llength $argv] == 2 ? $value : {usage: check_argument.tcl KIND VALUE}}]"
    exit 2
}
puts $value
