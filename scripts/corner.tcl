# prints the options of signoff sim for corner=C [vdd=V] [temp=T], or stops with the reason
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cresmo

if {[catch {cresmo::corner_options $argv} options]} {
    puts stderr "corner: $options"
    exit 2
}
puts $options
