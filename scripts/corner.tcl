# prints the options of signoff sim for CORNER [VDD [TEMP]], or stops with the reason
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cresmo

lassign $argv corner vdd temp
if {[catch {cresmo::corner_run $corner $vdd $temp} run]} {
    puts stderr "corner: $run"
    exit 2
}
lassign $run name vdd temp
puts "--corner $name --at vdd=$vdd --at temp=$temp"
