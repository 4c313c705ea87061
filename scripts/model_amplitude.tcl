lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cresmo

# reruns the model of a finished model bench at other input amplitudes, with that run's parameters
proc usage {} {
    puts stderr "usage: tclsh scripts/model_amplitude.tcl RUN_FOLDER AMPLITUDE_DBFS... \[--png FILE\] \[--table FILE\]"
    exit 2
}

set root [file dirname [file dirname [file normalize [info script]]]]
set amplitudes {}
set png {}
set table {}
set arguments [lassign $argv folder]
if {$folder eq ""} {
    usage
}
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -- $word {
        --png {set arguments [lassign $arguments png]}
        --table {set arguments [lassign $arguments table]}
        default {
            if {![string is double -strict $word] || $word > 0} {
                puts stderr "model_amplitude: '$word' is not an amplitude in dBFS"
                exit 2
            }
            lappend amplitudes $word
        }
    }
}
if {[llength $amplitudes] == 0} {
    usage
}

set found [glob -nocomplain -directory $folder -join spec model * model_parameters.txt]
if {[llength $found] != 1} {
    puts stderr "model_amplitude: expected one model_parameters.txt under $folder/spec/model, found [llength $found]"
    exit 1
}
set parameters [lindex $found 0]
set work [file dirname $parameters]

set period 65536
set startup 512
set cycles 83
set rows {}
if {[catch {
    set image [cresmo::build_model $root $work]
    foreach amplitude $amplitudes {
        set stream [file join $work model_stream_[string map {- m . p} $amplitude].txt]
        cresmo::run_model $image $parameters $stream [dict create \
            clocks [expr {$period + $startup}] seed 1 \
            amplitude_dbfs $amplitude signal_cycles $cycles signal_period $period]
        set command [list python3 [file join $root scripts sndr.py] $stream --skip $startup]
        if {$png ne "" && [llength $amplitudes] == 1} {
            lappend command --png $png
        }
        set report [exec {*}$command 2>@1]
        if {![regexp -line {^sndr_db = (\S+)$} $report -> sndr]} {
            error "the estimator printed no sndr_db for $amplitude dBFS"
        }
        puts "amplitude $amplitude dBFS"
        puts $report
        lappend rows [list $amplitude $sndr]
    }
} message]} {
    puts stderr "model_amplitude: $message"
    exit 1
}

if {$table ne ""} {
    set channel [open $table w]
    puts $channel "amplitude_dbfs sndr_db"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}
