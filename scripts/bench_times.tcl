# wall time of each bench run of a signoff run, from its run folder's first and last file
set out [lindex $argv 0]
if {$out eq "" || ![file isdirectory [file join $out spec]]} {
    puts stderr "bench_times: no run folders under '$out'"
    exit 1
}

proc contains {path pattern} {
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -line -- $pattern $text]
}

# a deck that ngspice finished logs the end of its control block, and a command bench prints
# figures; a run stopped by its time-out has neither, and its files stop at the moment of the cut
proc finished {folder} {
    if {[file exists [file join $folder command.log]]} {
        return [contains [file join $folder command.log] {^\s*\w+\s*=\s*\S+}]
    }
    return [contains [file join $folder run.log] {Simulation executed from \.control section}]
}

set benches {}
set cut {}
foreach folder [glob -nocomplain -type d [file join $out spec * *]] {
    set bench [file tail [file dirname $folder]]
    if {![finished $folder]} {
        dict lappend cut $bench [file tail $folder]
        continue
    }
    set times {}
    foreach path [glob -nocomplain -type f [file join $folder *]] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} {
        dict lappend cut $bench [file tail $folder]
        continue
    }
    set times [lsort -integer $times]
    dict lappend benches $bench [expr {[lindex $times end] - [lindex $times 0]}]
}
if {[dict size $benches] == 0 && [dict size $cut] == 0} {
    puts stderr "bench_times: no runs under $out"
    exit 1
}

puts [format "%-8s %5s %9s %9s %5s" bench runs longest_s total_s cut]
set whole 0
foreach bench [lsort -unique [concat [dict keys $benches] [dict keys $cut]]] {
    set seconds {}
    if {[dict exists $benches $bench]} {
        set seconds [dict get $benches $bench]
    }
    set stopped 0
    if {[dict exists $cut $bench]} {
        set stopped [llength [dict get $cut $bench]]
    }
    if {[llength $seconds] > 0} {
        set total [tcl::mathop::+ {*}$seconds]
        set longest [lindex [lsort -integer $seconds] end]
    } else {
        set total 0
        set longest -
    }
    incr whole $total
    puts [format "%-8s %5d %9s %9d %5d" $bench [llength $seconds] $longest $total $stopped]
}
puts [format "%-8s %5s %9s %9d" all "" "" $whole]
if {[dict size $cut] > 0} {
    puts "runs under cut did not finish (time-out or failure), so their time is not in the totals"
}
