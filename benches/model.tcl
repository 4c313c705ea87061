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

set seeds [cresmo::noise_seeds]

# -6 dBFS at 83 cycles in 65,536 clocks (50.7 kHz), after 512 clocks of start-up
set period 65536
set startup 512
set cycles 83

if {[catch {
    lassign [cresmo::prepare_model $dir $root] image parameters_path blocks
    set reports {}
    foreach seed $seeds {
        set stream [file join $dir model_stream[expr {$seed == [lindex $seeds 0] ? "" : "_$seed"}].txt]
        cresmo::run_model $image $parameters_path $stream [dict create \
            clocks [expr {$period + $startup}] seed $seed \
            amplitude_dbfs -6 signal_cycles $cycles signal_period $period]
        lappend reports [exec python3 [file join $root scripts sndr.py] $stream --skip $startup 2>@1]
    }
} message]} {
    fail $message
}

set values {}
foreach report $reports {
    if {![regexp -line {^sndr_db = (\S+)$} $report -> sndr] || ![string is double -strict $sndr]} {
        fail "the estimator printed no sndr_db"
    }
    lappend values $sndr
}
set report [lindex $reports 0]
if {![regexp -line {^harmonics_dbfs = (\S+)$} $report -> harmonics] || ![string is double -strict $harmonics]} {
    fail "the estimator printed no harmonics_dbfs"
}
puts $report

# the first seed's stream gives sndr_db and harmonics_dbfs; a run without mismatch also gives the
# mean over its three noise seeds
if {[llength $seeds] > 1} {
    puts "sndr_db at noise seeds [join $seeds {, }]: [join $values {, }]"
    cresmo::figure sndr_mean_db [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] %.2f
}
dict for {name value} $blocks {
    cresmo::figure $name $value %.6g
}
