package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases waves.tcl]

# runs a post script in a fresh run folder made by setup, returning its exit status, its figures as a
# dict and its error output
proc run_post {script arguments setup {vdd 1.8}} {
    set dir [file join [temporaryDirectory] post_[incr ::post_runs]]
    file delete -force $dir
    file mkdir $dir
    {*}$setup $dir
    set status [catch {
        exec env SIGNOFF_DIR=$dir SIGNOFF_VDD=$vdd tclsh [file join $::root benches $script] {*}$arguments 2>@1
    } output]
    file delete -force $dir
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# trim: latch pulses rise at 50 ns + k 25 ns, the staircase steps 5 mV a clock from -30 mV at k = 7,
# each input changes 5 ns before its pulse and each decision 1 ns after it
proc trim_input {k} {
    expr {($k - 13) * 5e-3}
}

proc trim_decision {flip vdd t} {
    set k [waves::period_index 50e-9 25e-9 -1e-9 0 40 $t]
    expr {[trim_input $k] > $flip ? $vdd : 0.0}
}

proc trim_side {sign t} {
    set k [waves::period_index 50e-9 25e-9 5e-9 0 40 $t]
    expr {0.9 + $sign * [trim_input $k] / 2}
}

proc trim_case {flips drop dir} {
    set columns [dict create v(lat) {waves::clock 50e-9 25e-9 12.5e-9 1.8}]
    foreach site {low mid high} flip $flips {
        dict set columns v(inp_$site) {trim_side 1}
        dict set columns v(inn_$site) {trim_side -1}
        dict set columns v(d_$site) [list trim_decision $flip 1.8]
    }
    foreach name $drop {
        dict unset columns $name
    }
    waves::write [file join $dir trim.txt] 540e-9 0.1e-9 $columns
}

test trim_post-1 {flip points, shifts, range and step from a known staircase} -body {
    lassign [run_post trim_post.tcl {} {trim_case {-0.0225 0.0025 0.0175} {}}] status figures
    list $status [dict get $figures flip_code0_mv] [dict get $figures flip_code16_mv] \
        [dict get $figures flip_code31_mv] [dict get $figures shift_low_mv] [dict get $figures shift_high_mv] \
        [dict get $figures range_mv] [near [dict get $figures step_mv] [expr {40.0 / 31}] 1e-3]
} -result {0 -22.5 2.5 17.5 25 15 15 1}

test trim_post-2 {the range is the smaller shift with the sides the other way round} -body {
    lassign [run_post trim_post.tcl {} {trim_case {-0.0125 0.0025 0.0275} {}}] status figures
    list $status [dict get $figures shift_low_mv] [dict get $figures shift_high_mv] [dict get $figures range_mv]
} -result {0 15 25 15}

test trim_post-3 {a trim that moves the flip point the wrong way gives a negative range} -body {
    lassign [run_post trim_post.tcl {} {trim_case {0.0175 0.0025 -0.0225} {}}] status figures
    list $status [dict get $figures shift_low_mv] [dict get $figures shift_high_mv] [dict get $figures range_mv]
} -result {0 -15 -25 -25}

test trim_post-4 {a comparator that never flips fails} -body {
    lassign [run_post trim_post.tcl {} {trim_case {-0.0225 0.05 0.0175} {}}] status figures output
    list $status [string match "*comparator at code 16*never changes*" $output]
} -result {1 1}

test trim_post-5 {a missing table fails} -body {
    lassign [run_post trim_post.tcl {} {apply {{dir} {}}}] status figures output
    list $status [dict size $figures] [string match "*no table at*" $output]
} -result {1 0 1}

test trim_post-6 {a missing column fails} -body {
    lassign [run_post trim_post.tcl {} {trim_case {-0.0225 0.0025 0.0175} v(d_mid)}] status figures output
    list $status [dict size $figures] [string match "*has no column v(d_mid)*" $output]
} -result {1 0 1}

test trim_post-7 {a garbled value fails} -body {
    lassign [run_post trim_post.tcl {} {apply {{dir} {
        trim_case {-0.0225 0.0025 0.0175} {} $dir
        set path [file join $dir trim.txt]
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        lset lines 3000 [regsub {^(\S+) \S+} [lindex $lines 3000] {\1 nan}]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
    }}}] status figures output
    list $status [dict size $figures] [string match "*is not a number*" $output]
} -result {1 0 1}

# int1: phase 2 of period k rises at 25 ns (k + 1) and falls 12 ns later, phase 1 falls 0.5 ns before it,
# phase 2d starts to rise delay(k) after it and x1 settles from its midpoint with time constant tau(k) to the ideal step
# times 1 + error(k); the input is u(k) of full scale against a DAC of count(k) units
namespace eval int1 {
    variable period 25e-9
}

proc int1::start {k} {
    variable period
    expr {$period * ($k + 1)}
}

proc int1::index {lead t} {
    variable period
    waves::period_index $period $period $lead 0 [expr {[llength $::int1::u] - 1}] $t
}

proc int1::x1 {t} {
    variable u
    variable count
    variable delay
    variable tau
    variable error
    set k [index 0 $t]
    set value 0.0
    for {set j 0} {$j <= $k} {incr j} {
        set edge [expr {[start $j] + [lindex $delay $j] + 0.1e-9}]
        if {$t < $edge} {
            break
        }
        set ideal [expr {([lindex $u $j] - ([lindex $count $j] - 2) / 2.0) / 2.0 * 0.8}]
        if {$j == 0} {
            set ideal 0.0
        }
        set value [expr {$value + $ideal * (1 + [lindex $error $j] / 100.0) \
                                  * (1 - exp(-($t - $edge) / [lindex $tau $j]))}]
    }
    return $value
}

proc int1::input {t} {
    expr {0.8 * [lindex $::int1::u [index 12.5e-9 $t]]}
}

proc int1::sampled {t} {
    expr {-[input $t] + 1e-3 * [lindex $::int1::tracking [index 12.5e-9 $t]]}
}

proc int1::dac {vdd t} {
    expr {$vdd * [lindex $::int1::count [index 5e-9 $t]]}
}

proc int1::phase2d {vdd t} {
    set k [index 0 $t]
    set since [expr {$t - [start $k] - [lindex $::int1::delay $k]}]
    expr {$since < 0 || $since > 11.5e-9 ? 0.0 : $vdd * min(1.0, $since / 0.2e-9)}
}

proc int1::reset {vdd t} {
    expr {$t < 30e-9 ? $vdd : 0.0}
}

# period 0 is under reset and period 5 is not a full-scale step; the four between are
proc int1_case {steps drop dir} {
    set int1::u [concat 0.5 [dict get $steps u] 0.25]
    set int1::count [concat 4 [dict get $steps count] 2]
    set int1::delay [concat 0.5e-9 [dict get $steps delay] 0.5e-9]
    set int1::tau [concat 1e-9 [dict get $steps tau] 1e-9]
    set int1::error [concat 0 [dict get $steps error] 0]
    set int1::tracking [concat 0 [dict get $steps tracking] 0]
    set columns [dict create x1 int1::x1 sampled int1::sampled input int1::input \
                     phase1 {waves::clock 12.5e-9 25e-9 12e-9 1.8} phase2 {waves::clock 25e-9 25e-9 12e-9 1.8} \
                     phase2d {int1::phase2d 1.8} dac {int1::dac 1.8} reset {int1::reset 1.8}]
    foreach name $drop {
        dict unset columns $name
    }
    waves::write [file join $dir int1_wave.txt] 165e-9 0.05e-9 $columns
}

set int1_steps {
    u {0.5 -0.5 0.25 -0.25} count {0 4 0 4} delay {0.5e-9 0.7e-9 0.6e-9 0.55e-9}
    tau {0.8e-9 1.2e-9 1e-9 0.9e-9} error {-0.3 -1.2 0.4 -0.5} tracking {0.2 -0.6 0.1 0.3}
}

proc reversed {steps} {
    dict map {name values} $steps {lreverse $values}
}

# the band is 0.2 % of the step to x1 at the window's end, which x1 reaches only to exp(-window/tau)
proc int1_figures {figures} {
    list [near [dict get $figures settle_ns] [expr {-1.2 * log(0.002 + exp(-11.22 / 1.2))}] 0.01] \
        [near [dict get $figures window_ns] 11.22 0.005] \
        [near [dict get $figures tracking_error_mv] -0.6 1e-3] \
        [near [dict get $figures step_error_pct] -1.2 0.02] [dict get $figures measured_steps]
}

test int1_post-1 {settling, window, tracking and step error of four known full-scale steps} -body {
    lassign [run_post int1_post.tcl {} [list int1_case $int1_steps {}]] status figures output
    list $status {*}[int1_figures $figures]
} -result {0 1 1 1 1 4}

test int1_post-2 {the same worst figures with the steps in the other order} -body {
    lassign [run_post int1_post.tcl {} [list int1_case [reversed $int1_steps] {}]] status figures
    list $status {*}[int1_figures $figures]
} -result {0 1 1 1 1 4}

test int1_post-3 {full-scale steps at three input levels fail} -body {
    set steps $int1_steps
    dict set steps u {0.5 -0.5 0.5 -0.25}
    lassign [run_post int1_post.tcl {} [list int1_case $steps {}]] status figures output
    list $status [dict size $figures] [string match "*at 3 input levels*" $output]
} -result {1 0 1}

test int1_post-4 {a missing table fails} -body {
    lassign [run_post int1_post.tcl {} {apply {{dir} {}}}] status figures output
    list $status [dict size $figures] [string match "*no table at*" $output]
} -result {1 0 1}

test int1_post-5 {a missing column fails} -body {
    lassign [run_post int1_post.tcl {} [list int1_case $int1_steps phase2d]] status figures output
    list $status [dict size $figures] [string match "*no column phase2d*" $output]
} -result {1 0 1}

test int1_post-6 {no supply fails} -body {
    lassign [run_post int1_post.tcl {} [list int1_case $int1_steps {}] {}] status figures output
    list $status [dict size $figures]
} -result {1 0}

cleanupTests
