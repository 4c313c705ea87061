lappend auto_path [file join [pwd] lib]
package require cresmo

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[catch {cresmo::require_env SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} message]} {
    fail $message
}
set root [pwd]
set dir $env(SIGNOFF_DIR)

set seed [cresmo::model_seed]

# -6 dBFS at 83 cycles in 65,536 clocks (50.7 kHz), after 512 clocks of start-up
set period 65536
set startup 512
set cycles 83

if {[catch {
    lassign [cresmo::prepare_model $dir $root] image parameters_path blocks
    set stream [file join $dir model_stream.txt]
    cresmo::run_model $image $parameters_path $stream [dict create \
        clocks [expr {$period + $startup}] seed $seed \
        amplitude_dbfs -6 signal_cycles $cycles signal_period $period]
    set report [exec python3 [file join $root scripts sndr.py] $stream --skip $startup 2>@1]
} message]} {
    fail $message
}

puts $report
if {![regexp -line {^sndr_db = (\S+)$} $report -> sndr] || ![string is double -strict $sndr]} {
    fail "the estimator printed no sndr_db"
}
dict for {name value} $blocks {
    cresmo::figure $name $value %.6g
}
