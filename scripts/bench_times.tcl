# wall time of each bench run of a signoff run, from its run folder's first and last file
set out [lindex $argv 0]
if {$out eq "" || ![file isdirectory [file join $out spec]]} {
    puts stderr "bench_times: no run folders under '$out'"
    exit 1
}

set benches {}
foreach folder [glob -nocomplain -type d [file join $out spec * *]] {
    set times {}
    foreach path [glob -nocomplain -type f [file join $folder *]] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} {
        continue
    }
    set times [lsort -integer $times]
    set bench [file tail [file dirname $folder]]
    dict lappend benches $bench [expr {[lindex $times end] - [lindex $times 0]}]
}
if {[dict size $benches] == 0} {
    puts stderr "bench_times: no finished runs under $out"
    exit 1
}

puts [format "%-8s %5s %9s %9s" bench runs longest_s total_s]
set whole 0
foreach bench [lsort [dict keys $benches]] {
    set seconds [dict get $benches $bench]
    set total [tcl::mathop::+ {*}$seconds]
    incr whole $total
    puts [format "%-8s %5d %9d %9d" $bench [llength $seconds] [lindex [lsort -integer $seconds] end] $total]
}
puts [format "%-8s %5s %9s %9d" all "" "" $whole]
