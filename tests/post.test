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

# int1: clk falls at fall(k); phase 2 of period k rises over 0.2 ns from fall(k) + 0.5 ns and stays high
# for 12 ns in the three ordinary periods under cal and 59.5 ns in each step; phase 2d rises delay(k)
# after phase 2; phase 1 ends 0.1 ns before phase 2 rises. In step j, x1 settles from the midpoint of
# phase 2d toward the ideal step times 1 + error(j) with time constant tau(j), plus a share slow(j) of
# the step with time constant tail(j); u(j) of full scale meets a DAC of count(j) units
namespace eval int1 {
    variable ordinary 3
    variable held 3
    variable delay {0.5e-9 0.9e-9 0.7e-9}
}

proc int1::fall {k} {
    variable ordinary
    if {$k < $ordinary} {
        return [expr {25e-9 * ($k + 1)}]
    }
    expr {25e-9 * ($ordinary + 1) + 72.5e-9 * ($k - $ordinary)}
}

proc int1::high {k} {
    variable ordinary
    expr {$k < $ordinary ? 12e-9 : 59.5e-9}
}

proc int1::ramp {t0 t1 vdd t} {
    if {$t < $t0 || $t > $t1 + 0.2e-9} {
        return 0.0
    }
    expr {$vdd * min(1.0, ($t - $t0) / 0.2e-9, ($t1 + 0.2e-9 - $t) / 0.2e-9)}
}

proc int1::period {t} {
    variable delay
    set k 0
    while {$k + 1 < [llength $delay] && $t >= [fall [expr {$k + 1}]]} {
        incr k
    }
    return $k
}

proc int1::phase2 {vdd t} {
    set k [period $t]
    ramp [expr {[fall $k] + 0.5e-9}] [expr {[fall $k] + 0.7e-9 + [high $k]}] $vdd $t
}

proc int1::phase2d {vdd t} {
    variable delay
    set k [period $t]
    ramp [expr {[fall $k] + 0.5e-9 + [lindex $delay $k]}] [expr {[fall $k] + 0.7e-9 + [high $k]}] $vdd $t
}

proc int1::phase1 {vdd t} {
    set k [period $t]
    if {$t > [fall $k] + 0.4e-9} {
        incr k
    }
    set start [expr {$k == 0 ? 5e-9 : [fall [expr {$k - 1}]] + [high [expr {$k - 1}]] + 1.2e-9}]
    ramp $start [expr {[fall $k] + 0.2e-9}] $vdd $t
}

# cal holds the integrators through the first held phase 2 windows
proc int1::reset {vdd t} {
    variable held
    set last [expr {$held - 1}]
    expr {$t < [fall $last] + [high $last] + 1.2e-9 ? $vdd : 0.0}
}

# the step that period k integrates, or -1 for an ordinary period
proc int1::step {k} {
    variable ordinary
    expr {$k - $ordinary}
}

# the level of step j holds from the end of the phase 2 before it
proc int1::level {name t} {
    variable steps
    set k [period $t]
    if {$t > [fall $k] + 0.9e-9 + [high $k]} {
        incr k
    }
    set values [dict get $steps $name]
    set j [expr {min([step $k], [llength $values] - 1)}]
    if {$j < 0} {
        return [expr {$name eq "count" ? 2 : 0.0}]
    }
    lindex $values $j
}

proc int1::input {t} {
    expr {0.8 * [level u $t]}
}

proc int1::sampled {t} {
    expr {-[input $t] + 1e-3 * [level tracking $t]}
}

proc int1::dac {vdd t} {
    expr {$vdd * [level count $t]}
}

proc int1::x1 {t} {
    variable steps
    variable delay
    set value 0.0
    set j 0
    foreach u [dict get $steps u] count [dict get $steps count] tau [dict get $steps tau] \
        error [dict get $steps error] slow [dict get $steps slow] tail [dict get $steps tail] {
        set k [expr {$j + $::int1::ordinary}]
        set edge [expr {[fall $k] + 0.6e-9 + [lindex $delay $k]}]
        if {$t < $edge} {
            break
        }
        set ideal [expr {($u - ($count - 2) / 2.0) / 2.0 * 0.8}]
        set since [expr {$t - $edge}]
        set value [expr {$value + $ideal * (1 + $error / 100.0) \
            * (1 - (1 - $slow) * exp(-$since / $tau) - $slow * exp(-$since / $tail))}]
        incr j
    }
    return $value
}

proc int1_case {steps drop dir} {
    set int1::steps $steps
    set int1::delay [concat {0.5e-9 0.9e-9 0.7e-9} [dict get $steps delay]]
    set columns [dict create x1 int1::x1 sampled int1::sampled input int1::input \
                     phase1 {int1::phase1 1.8} phase2 {int1::phase2 1.8} phase2d {int1::phase2d 1.8} \
                     dac {int1::dac 1.8} reset {int1::reset 1.8}]
    foreach name $drop {
        dict unset columns $name
    }
    set stop [expr {[int1::fall [expr {[llength $int1::delay] - 1}]] + 62e-9}]
    waves::write [file join $dir int1_wave.txt] $stop 0.05e-9 $columns
}

set int1_steps {
    u {-1 0.5 1 0 0} count {2 1 2 4 0} delay {0.6e-9 0.7e-9 0.55e-9 0.5e-9 0.65e-9}
    tau {1.0e-9 1.2e-9 1.6e-9 0.9e-9 1.1e-9} error {-0.3 -1.2 0.4 -0.5 0.2}
    slow {0 0 0 0 0} tail {1e-9 1e-9 1e-9 1e-9 1e-9} tracking {0.2 -0.6 0.1 0.3 -0.2}
}

proc reversed {steps} {
    dict map {name values} $steps {lreverse $values}
}

# with x1 settled long before its phase 2 ends, the band is crossed tau ln 500 after phase 2d; the
# shortest ordinary window is 11.22 ns, where the step of 1.6 ns still lacks exp(-11.22 / 1.6)
proc int1_figures {figures} {
    set window 11.22
    list [near [dict get $figures settle_ns] [expr {1.6 * log(500)}] 0.01] \
        [near [dict get $figures window_ns] $window 0.005] \
        [near [dict get $figures phase_end_error_pct] [expr {-100 * exp(-$window / 1.6)}] 0.002] \
        [near [dict get $figures step_error_pct] [expr {100 * ((1 - 0.012) * (1 - exp(-$window / 1.2)) - 1)}] 0.01] \
        [near [dict get $figures tracking_error_mv] -0.6 1e-3] [dict get $figures measured_steps]
}

test int1_post-1 {settling, window, errors at the end of an ordinary phase 2 and tracking of five steps} -body {
    lassign [run_post int1_post.tcl {} [list int1_case $int1_steps {}]] status figures output
    list $status {*}[int1_figures $figures]
} -result {0 1 1 1 1 1 5}

test int1_post-2 {the same worst figures with the steps in the other order} -body {
    lassign [run_post int1_post.tcl {} [list int1_case [reversed $int1_steps] {}]] status figures
    list $status {*}[int1_figures $figures]
} -result {0 1 1 1 1 1 5}

# a tail of 1 % with 5 ns leaves 0.2 % at 5 ln 5 ns, and x1 still moves 0.1 % after an ordinary window
test int1_post-3 {a slow tail is measured against the settled value} -body {
    set steps $int1_steps
    dict set steps tau {1.0e-9 0.5e-9 1.2e-9 0.9e-9 1.1e-9}
    dict set steps slow {0 0.01 0 0 0}
    dict set steps tail {1e-9 5e-9 1e-9 1e-9 1e-9}
    lassign [run_post int1_post.tcl {} [list int1_case $steps {}]] status figures output
    list $status [near [dict get $figures settle_ns] [expr {5 * log(5)}] 0.01] \
        [near [dict get $figures phase_end_error_pct] [expr {-1.0 * exp(-11.22 / 5)}] 0.002]
} -result {0 1 1}

test int1_post-4 {full-scale steps at three input levels fail} -body {
    set steps $int1_steps
    dict set steps u {-1 0.5 -1 0 0}
    lassign [run_post int1_post.tcl {} [list int1_case $steps {}]] status figures output
    list $status [dict size $figures] [string match "*at 3 input levels*" $output]
} -result {1 0 1}

test int1_post-5 {a missing table fails} -body {
    lassign [run_post int1_post.tcl {} {apply {{dir} {}}}] status figures output
    list $status [dict size $figures] [string match "*no table at*" $output]
} -result {1 0 1}

test int1_post-6 {a missing column fails} -body {
    lassign [run_post int1_post.tcl {} [list int1_case $int1_steps phase2d]] status figures output
    list $status [dict size $figures] [string match "*no column phase2d*" $output]
} -result {1 0 1}

test int1_post-7 {no supply fails} -body {
    lassign [run_post int1_post.tcl {} [list int1_case $int1_steps {}] {}] status figures output
    list $status [dict size $figures]
} -result {1 0}

test int1_post-8 {a phi2d that leads phi2 by a few picoseconds is still found in its own phase} -body {
    set steps $int1_steps
    dict set steps delay {-5e-12 0.7e-9 0.55e-9 0.5e-9 0.65e-9}
    lassign [run_post int1_post.tcl {} [list int1_case $steps {}]] status figures output
    list $status {*}[int1_figures $figures]
} -result {0 1 1 1 1 1 5}

test int1_post-9 {a step in an ordinary phase 2 fails, because x1 has no settled value there} -body {
    lassign [run_post int1_post.tcl {} [list apply {{steps dir} {
        set ::int1::held 1
        try {
            int1_case $steps {} $dir
        } finally {
            set ::int1::held 3
        }
    }} $int1_steps]] status figures output
    list $status [dict size $figures] [string match "*too short to settle*" $output]
} -result {1 0 1}

# cal: the synthetic run follows the clock and level schedule that cal_post.tcl declares; each level k is
# latched 0.35 ns after first_fall + (k + 1) period, and a comparator with flip point r decides 1 where
# the adder output is above r, its output crossing half the supply delay(overdrive) after the latch
namespace eval cal {
    variable script [file join $root benches cal_post.tcl]
}

proc cal::schedule {} {
    variable script
    set channel [open $script r]
    set text [read $channel]
    close $channel
    if {![regexp {set first_fall (\S+)} $text -> first] || ![regexp {set period (\S+)} $text -> period] ||
        ![regexp {set schedules \{\n(.*?)\n\}} $text -> schedules]} {
        error "no schedule in $script"
    }
    return [list $first $period $schedules]
}

# adder output and common mode of each level, in volts: mid-scale everywhere, the calibration levels at
# zero, the decision levels alternating about zero, and the sweep after trim rising from -2 to +2 mV
proc cal::levels {schedule mode} {
    set last [dict get $schedule last]
    for {set k 0} {$k <= $last} {incr k} {
        set q($k) 0.05
        set common($k) 0.905
    }
    if {$mode eq "untrimmed"} {
        lassign [dict get $schedule before] b0 b1
        for {set k $b0} {$k <= $b1} {incr k} {
            set q($k) [expr {($k - ($b0 + $b1) / 2.0) * 1e-3}]
        }
    } else {
        lassign [dict get $schedule calibration] c0 c1
        for {set k $c0} {$k <= $c1} {incr k} {
            set q($k) 0.0
            set common($k) 0.900
        }
        lassign [dict get $schedule decision] d0 d1
        set q([expr {$d0 - 1}]) -9e-3
        set pattern {2.5e-3 -2.5e-3 9e-3 -9e-3}
        for {set k $d0} {$k < $d1} {incr k} {
            set q($k) [lindex $pattern [expr {($k - $d0) % 4}]]
        }
        lassign [dict get $schedule after] a0 a1
        for {set k $a0} {$k <= $a1} {incr k} {
            set q($k) [expr {-2e-3 + 4e-3 * ($k - $a0) / ($a1 - $a0)}]
        }
        set common([expr {($a0 + $a1) / 2}]) 0.888
    }
    return [list [array get q] [array get common]]
}

# options: mode, flips (V, four), slow (ns at 5 mV, a dict of comparator,polarity), codes, edges (clock
# edges from reset release to done), drop (columns left out)
proc cal_case {options dir} {
    lassign [cal::schedule] first period schedules
    set mode [dict get $options mode]
    set schedule [dict get $schedules $mode]
    lassign [cal::levels $schedule $mode] q_list common_list
    array set q $q_list
    array set common $common_list
    set vdd 1.8
    set last [dict get $schedule last]
    set decision_range [expr {$mode eq "trimmed" ? [dict get $schedule decision] : {-1 -1}}]

    set lat {0 0}
    set qp {0 0.95}
    set qn {0 0.85}
    foreach c {0 1 2 3} {
        set output($c) [list 0 0]
        set state($c) 0
    }
    for {set k 0} {$k <= $last} {incr k} {
        set fall [expr {$first + ($k + 1) * $period}]
        lappend lat [expr {$fall + 0.3e-9}] 0 [expr {$fall + 0.4e-9}] $vdd \
            [expr {$fall + 12e-9}] $vdd [expr {$fall + 12.1e-9}] 0
        lappend qp [expr {$fall - 12.4e-9}] [expr {$common($k) + $q($k) / 2}] \
            [expr {$fall + 12.5e-9}] [expr {$common($k) + $q($k) / 2}]
        lappend qn [expr {$fall - 12.4e-9}] [expr {$common($k) - $q($k) / 2}] \
            [expr {$fall + 12.5e-9}] [expr {$common($k) - $q($k) / 2}]
        set latch [expr {$fall + 0.35e-9}]
        foreach c {0 1 2 3} flip [dict get $options flips] {
            set decided [expr {$q($k) > $flip}]
            if {$decided == $state($c)} {
                continue
            }
            set delay 1.5e-9
            if {$k >= [lindex $decision_range 0] && $k <= [lindex $decision_range 1]} {
                set overdrive [expr {abs($q($k) - $flip)}]
                set at_5mv [expr {1e-9 * [dict get $options slow $c,$decided]}]
                set delay [expr {$at_5mv - 0.1e-9 * ($overdrive - 5e-3) / 1e-3}]
            }
            set cross [expr {$latch + $delay}]
            lappend output($c) [expr {$cross - 0.05e-9}] [expr {$vdd * $state($c)}] \
                [expr {$cross + 0.05e-9}] [expr {$vdd * $decided}]
            set state($c) $decided
        }
    }
    set stop [expr {$first + ($last + 1) * $period + 14e-9}]
    lappend lat $stop 0
    set columns [dict create v(lat) $lat v(qp) $qp v(qn) $qn]
    foreach c {0 1 2 3} {
        lappend output($c) $stop [expr {$vdd * $state($c)}]
        dict set columns v(d$c) $output($c)
    }

    # logic: clock edges every 25 ns, reset released at 55 ns, done after the given edge
    set clock {0 0}
    for {set j 1} {$j * 25e-9 < $stop} {incr j} {
        set edge [expr {$j * 25e-9}]
        lappend clock [expr {$edge - 0.05e-9}] 0 [expr {$edge + 0.05e-9}] $vdd \
            [expr {$edge + 12.45e-9}] $vdd [expr {$edge + 12.55e-9}] 0
    }
    set done_at [expr {75e-9 + ([dict get $options edges] - 1) * 25e-9 + 0.5e-9}]
    set logic [dict create v(clk) $clock v(rst0) [list 0 0 55e-9 0 55.1e-9 $vdd $stop $vdd] \
                   v(done) [list 0 0 $done_at 0 [expr {$done_at + 0.1e-9}] $vdd $stop $vdd]]
    foreach c {0 1 2 3} code [dict get $options codes] {
        foreach b {4 3 2 1 0} {
            set bit [expr {($code >> $b) & 1}]
            dict set logic v(t${c}_$b) [list 0 [expr {$b == 4 ? $vdd : 0}] $done_at [expr {$b == 4 ? $vdd : 0}] \
                                           [expr {$done_at + 0.1e-9}] [expr {$vdd * $bit}] $stop [expr {$vdd * $bit}]]
        }
    }
    foreach name [dict get $options drop] {
        dict unset columns $name
        dict unset logic $name
    }
    waves::write_pwl [file join $dir quantizer.txt] $columns
    waves::write_pwl [file join $dir logic.txt] $logic
}

set cal_trimmed {
    mode trimmed flips {0.5e-3 -1.1e-3 1.7e-3 -0.3e-3} codes {17 14 21 9} edges 42 drop {}
    slow {0,0 1.6 0,1 1.7 1,0 1.8 1,1 1.5 2,0 2.3 2,1 1.9 3,0 1.4 3,1 1.75}
}

proc cal_figures {figures names} {
    lmap name $names {dict get $figures $name}
}

test cal_post-1 {clocks, residuals, common mode, codes and decision times of a known run} -body {
    lassign [run_post cal_post.tcl trimmed [list cal_case $cal_trimmed]] status figures output
    list $status [cal_figures $figures {cal_clocks residual_offset_mv offset_after0_mv offset_after1_mv
        offset_after2_mv offset_after3_mv input_cm_mv trim0_code trim1_code trim2_code trim3_code
        decision_ns decision0_ns decision1_ns decision2_ns decision3_ns}]
} -result {0 {42 1.8 0.6 -1.2 1.8 -0.4 -12 17 14 21 9 2.3 1.7 1.8 2.3 1.75}}

test cal_post-2 {the worst residual and the slowest decision from other comparators and signs} -body {
    set options $cal_trimmed
    dict set options flips {-1.7e-3 0.5e-3 -0.3e-3 1.1e-3}
    dict set options slow {0,0 2.6 0,1 1.7 1,0 1.8 1,1 1.5 2,0 2.3 2,1 1.9 3,0 1.4 3,1 1.75}
    lassign [run_post cal_post.tcl trimmed [list cal_case $options]] status figures
    list $status [cal_figures $figures {residual_offset_mv offset_after0_mv offset_after3_mv decision_ns decision0_ns}]
} -result {0 {1.8 -1.8 1.2 2.6 2.6}}

test cal_post-3 {done one edge later reads one clock more} -body {
    set options $cal_trimmed
    dict set options edges 43
    lassign [run_post cal_post.tcl trimmed [list cal_case $options]] status figures
    list $status [dict get $figures cal_clocks]
} -result {0 43}

test cal_post-4 {offsets before trim and the adder scaling of a known sweep} -body {
    set options $cal_trimmed
    dict set options mode untrimmed
    dict set options flips {-3.2e-3 1.9e-3 5.1e-3 -7.3e-3}
    lassign [run_post cal_post.tcl untrimmed [list cal_case $options]] status figures
    list $status [cal_figures $figures {offset_before0_mv offset_before1_mv offset_before2_mv offset_before3_mv
        offset_before_mv adder_scale}]
} -result {0 {-3 2 5 -7 7 0.02639}}

test cal_post-5 {a comparator that never flips in the sweep after trim fails} -body {
    set options $cal_trimmed
    dict set options flips {0.5e-3 -1.1e-3 3.5e-3 -0.3e-3}
    lassign [run_post cal_post.tcl trimmed [list cal_case $options]] status figures output
    list $status [dict exists $figures residual_offset_mv] [string match "*never changes*" $output]
} -result {1 0 1}

test cal_post-6 {a missing logic table fails} -body {
    lassign [run_post cal_post.tcl trimmed [list apply {{options dir} {
        cal_case $options $dir
        file delete [file join $dir logic.txt]
    }} $cal_trimmed]] status figures output
    list $status [dict exists $figures cal_clocks] [string match "*no table at*logic.txt*" $output]
} -result {1 0 1}

test cal_post-7 {a missing decision column fails} -body {
    set options $cal_trimmed
    dict set options drop v(d2)
    lassign [run_post cal_post.tcl trimmed [list cal_case $options]] status figures output
    list $status [dict size $figures] [string match "*has no column v(d2)*" $output]
} -result {1 0 1}

test cal_post-8 {an unknown mode fails} -body {
    lassign [run_post cal_post.tcl sideways [list cal_case $cal_trimmed]] status figures output
    list $status [dict size $figures] [string match "*usage*" $output]
} -result {1 0 1}

cleanupTests
