package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# make -n in the project's root: the exit status and what make printed
proc dry_make {args} {
    set status [catch {exec make -C $::root --no-print-directory -n {*}$args 2>@1} output]
    return [list $status $output]
}

test make-1 {a supply of NaN stops make cal before any recipe} -body {
    lassign [dry_make cal CORNER=tt VDD=nan] status output
    list $status [string match "*corner arguments refused*" $output] [string match "*signoff sim*" $output]
} -result {1 1 0}

test make-2 {a garbled amplitude stops make model before any recipe} -body {
    lassign [dry_make model AMP=abc] status output
    list $status [string match "*AMP=abc refused*" $output] [string match "*signoff sim*" $output]
} -result {1 1 0}

test make-3 {a sample count of zero or below stops make mc before any recipe} -body {
    lassign [dry_make mc SEEDS=0] first first_output
    lassign [dry_make mc SEEDS=-3] second second_output
    list $first [string match "*SEEDS=0 refused*" $first_output] $second [string match "*signoff sim*" $second_output]
} -result {1 1 1 0}

test make-4 {an unknown corner stops make mod} -body {
    lassign [dry_make mod CORNER=nokit] status output
    list $status [string match "*unknown corner 'nokit'*" $output]
} -result {1 1}

test make-5 {make -n cal prints the simulation with the corner's options and runs nothing} -body {
    lassign [dry_make cal CORNER=ss TEMP=-40] status output
    list $status [regexp -line {^signoff sim build/run/cresmo.toml cal cal_before --corner ss_cold --at vdd=1.62 --at temp=-40 } $output]
} -result {0 1}

test make-6 {make help lists the targets with their arguments} -body {
    set output [exec make -C $::root --no-print-directory help]
    list [string match "*make cal \\\[CORNER=c\\\]*" $output] [string match "*make mc \\\[SEEDS=n\\\]*" $output] \
        [string match "*make clean*" $output]
} -result {1 1 1}

cleanupTests
