package require tcltest 2.5
namespace import -force tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench_times.tcl]

# a run folder with a deck log and files whose times are start and start + seconds
proc run_folder {root bench corner start seconds {log "Note: Simulation executed from .control section"}} {
    set folder [file join $root spec $bench $corner]
    file mkdir $folder
    foreach {name offset} [list run.sp 0 run.log $seconds] {
        set path [file join $folder $name]
        set channel [open $path w]
        puts $channel [expr {$name eq "run.log" ? $log : "deck"}]
        close $channel
        file mtime $path [expr {$start + $offset}]
    }
}

proc bench_times {root} {
    global script
    return [exec tclsh $script $root 2>@1]
}

test bench_times-1 {runs, longest and total of one bench} -setup {
    set root [makeDirectory times1]
    run_folder $root int1 tt 1000000 100
    run_folder $root int1 ss_cold 1000000 30
} -body {
    lindex [split [bench_times $root] \n] 1
} -cleanup {
    removeDirectory times1
} -result {int1         2       100       130     0}

test bench_times-2 {the longest run does not depend on the order of the folders} -setup {
    set root [makeDirectory times2]
    run_folder $root int1 tt 1000000 30
    run_folder $root int1 ss_cold 1000000 100
} -body {
    lindex [split [bench_times $root] \n] 1
} -cleanup {
    removeDirectory times2
} -result {int1         2       100       130     0}

test bench_times-3 {a run stopped before the end is counted as cut, not timed} -setup {
    set root [makeDirectory times3]
    run_folder $root cal tt_sample_1 1000000 3 "abridge_out#branch_1_21 0"
    run_folder $root cal tt_sample_2 1000000 200
} -body {
    split [bench_times $root] \n
} -cleanup {
    removeDirectory times3
} -result {{bench     runs longest_s   total_s   cut} {cal          1       200       200     1} {all                            200} {runs under cut did not finish (time-out or failure), so their time is not in the totals}}

test bench_times-4 {a command bench is finished when it printed a figure} -setup {
    set root [makeDirectory times4]
    set folder [file join $root spec mod tt]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel "dc_error_pct = 0.07"
    close $channel
    file mtime [file join $folder command.log] 1002520
    set channel [open [file join $folder mod.sp] w]
    close $channel
    file mtime [file join $folder mod.sp] 1000000
} -body {
    lindex [split [bench_times $root] \n] 1
} -cleanup {
    removeDirectory times4
} -result {mod          1      2520      2520     0}

test bench_times-5 {a missing signoff folder fails} -body {
    bench_times [file join [temporaryDirectory] nothing_here]
} -returnCodes error -match glob -result {bench_times: no run folders under *}

test bench_times-6 {a signoff folder without runs fails} -setup {
    set root [makeDirectory times6]
    file mkdir [file join $root spec]
} -body {
    bench_times $root
} -cleanup {
    removeDirectory times6
} -returnCodes error -match glob -result {bench_times: no runs under *}

cleanupTests
