package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

set scratch [file join [pwd] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 -verbose e

# each file's cleanupTests resets the counts, so add them up first
array set total {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    foreach kind {Passed Failed Skipped} {
        incr ::total($kind) $tcltest::numTests($kind)
    }
}

foreach name [lsort [glob -directory $here *.test]] {
    source $name
}

set passed $total(Passed)
set failed $total(Failed)
set skipped $total(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
