lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require cresmo

# clock and level schedule of benches/cal.sp and benches/cal_before.sp
set first_fall 50e-9
set period 25e-9
set schedules {
    trimmed {last 69 calibration {38 40} decision {42 49} after {49 69}}
    untrimmed {last 19 before {0 19}}
}

# sublists of a table between two times
proc window {table names t0 t1} {
    set times [dict get $table time]
    set i0 [lsearch -sorted -real -bisect $times $t0]
    set i1 [expr {[lsearch -sorted -real -bisect $times $t1] + 1}]
    if {$i0 < 0} {
        set i0 0
    }
    set result [list [lrange $times $i0 $i1]]
    foreach name $names {
        lappend result [lrange [dict get $table $name] $i0 $i1]
    }
    return $result
}

proc fail {message} {
    puts stderr "cal_post: $message"
    exit 1
}

proc sweep {k0 k1 c} {
    global q decision
    set inputs {}
    set decisions {}
    for {set k $k0} {$k <= $k1} {incr k} {
        lappend inputs $q($k)
        lappend decisions $decision($c,$k)
    }
    return [list $inputs $decisions]
}

set mode [lindex $argv 0]
if {[llength $argv] != 1 || ![dict exists $schedules $mode]} {
    fail "usage: cal_post.tcl [join [dict keys $schedules] |]"
}
set schedule [dict get $schedules $mode]

if {[catch {
    cresmo::require_env SIGNOFF_DIR SIGNOFF_VDD
    set vdd $env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]
    set wave [cresmo::read_columns [file join $env(SIGNOFF_DIR) quantizer.txt] \
                  {time v(lat) v(qp) v(qn) v(d0) v(d1) v(d2) v(d3)}]

    # one evaluation per level: input and its common mode at the latch instant, decision time, held decision
    set last_level [dict get $schedule last]
    for {set k 0} {$k <= $last_level} {incr k} {
        set fall [expr {$first_fall + ($k + 1) * $period}]
        lassign [window $wave {v(lat) v(qp) v(qn) v(d0) v(d1) v(d2) v(d3)} \
                     [expr {$fall - 2e-9}] [expr {$fall + 12e-9}]] \
            times lat qp qn d0 d1 d2 d3
        set t_start [cresmo::crossing $times $lat [expr {0.1 * $vdd}] rise [expr {$fall - 1e-9}]]
        set t_latch [cresmo::crossing $times $lat $half rise $t_start]
        if {$t_latch > $fall + 2e-9} {
            error "latch clock of level $k rises [expr {($t_latch - $fall) * 1e9}] ns after the clock"
        }
        set qp_latch [cresmo::sample_at $times $qp $t_start]
        set qn_latch [cresmo::sample_at $times $qn $t_start]
        set q($k) [expr {$qp_latch - $qn_latch}]
        set common($k) [expr {($qp_latch + $qn_latch) / 2.0}]
        foreach c {0 1 2 3} values [list $d0 $d1 $d2 $d3] {
            set level [cresmo::sample_at $times $values [expr {$t_latch + 8e-9}]]
            set decision($c,$k) [expr {$level > $half}]
            set edge [expr {$decision($c,$k) ? "rise" : "fall"}]
            if {$k > 0 && $decision($c,$k) != $decision($c,[expr {$k - 1}])} {
                set delay($c,$k) [expr {[cresmo::crossing $times $values $half $edge $t_latch] - $t_latch}]
            }
        }
    }
} message]} {
    fail $message
}

# untrimmed: codes at mid-scale, calibration held off
if {$mode eq "untrimmed"} {
    if {[catch {
        lassign [dict get $schedule before] k0 k1
        foreach c {0 1 2 3} {
            set before($c) [cresmo::flip_point {*}[sweep $k0 $k1 $c]]
        }
    } message]} {
        fail $message
    }
    foreach c {0 1 2 3} {
        cresmo::figure offset_before${c}_mv [expr {1e3 * $before($c)}]
    }

    # adder scaling from the two ends of the sweep, against the input levels of the deck
    cresmo::figure adder_scale [expr {($q($k1) - $q($k0)) / 0.72}]
    cresmo::figure offset_before_mv [expr {1e3 * abs([cresmo::worst [lmap c {0 1 2 3} {set before($c)}]])}]
    exit 0
}

if {[catch {
    set logic [cresmo::read_columns [file join $env(SIGNOFF_DIR) logic.txt] {time v(clk) v(rst0) v(done)}]

    # residual offsets after trim, each the end of its flip bracket farther from zero
    lassign [dict get $schedule after] k0 k1
    foreach c {0 1 2 3} {
        set residual($c) [cresmo::flip_bound {*}[sweep $k0 $k1 $c]]
    }

    # common mode of the comparator inputs after trim against that of the last trials
    lassign [dict get $schedule calibration] c0 c1
    set trimmed_at 0.0
    for {set k $c0} {$k <= $c1} {incr k} {
        set trimmed_at [expr {$trimmed_at + $common($k) / ($c1 - $c0 + 1)}]
    }
    set shifts {}
    for {set k $k0} {$k <= $k1} {incr k} {
        lappend shifts [expr {$common($k) - $trimmed_at}]
    }

    # calibration length in clocks, from reset release to done
    set times [dict get $logic time]
    set t_release [cresmo::crossing $times [dict get $logic v(rst0)] $half rise 0]
    set t_done [cresmo::crossing $times [dict get $logic v(done)] $half rise $t_release]
    set clocks 0
    set t $t_release
    while {![catch {cresmo::crossing $times [dict get $logic v(clk)] $half rise $t} edge] && $edge <= $t_done} {
        incr clocks
        set t [expr {$edge + 1e-12}]
    }

    # trim codes at the end of the run
    foreach c {0 1 2 3} {
        set code($c) 0
        foreach b {4 3 2 1 0} {
            set level [lindex [dict get $logic v(t${c}_$b)] end]
            set code($c) [expr {2 * $code($c) + ($level > $half)}]
        }
    }
} message]} {
    fail $message
}

cresmo::figure cal_clocks $clocks
cresmo::figure residual_offset_mv [expr {1e3 * abs([cresmo::worst [lmap c {0 1 2 3} {set residual($c)}]])}]
cresmo::figure input_cm_mv [expr {1e3 * [cresmo::worst $shifts]}]
foreach c {0 1 2 3} {
    cresmo::figure trim${c}_code $code($c) %d
    cresmo::figure offset_after${c}_mv [expr {1e3 * $residual($c)}]
}

# the decision time comes last, so a comparator left far from zero still shows its offsets
if {[catch {
    # decision time at 5 mV beyond each flip, both polarities
    set delays {}
    foreach c {0 1 2 3} {
        set slowest($c) 0
        set flip [cresmo::flip_point {*}[sweep {*}[dict get $schedule after] $c]]
        foreach polarity {1 0} {
            set points {}
            lassign [dict get $schedule decision] k0 k1
            for {set k $k0} {$k <= $k1} {incr k} {
                if {$decision($c,$k) == $polarity && [info exists delay($c,$k)]} {
                    set overdrive [expr {abs($q($k) - $flip)}]
                    lappend points [list $overdrive $delay($c,$k)]
                }
            }
            set overdrives {}
            set times {}
            foreach point [lsort -real -index 0 $points] {
                lappend overdrives [lindex $point 0]
                lappend times [lindex $point 1]
            }
            if {[llength $overdrives] < 2} {
                error "comparator $c has [llength $overdrives] timed decisions of polarity $polarity"
            }
            set delay_5mv [cresmo::interp 0.005 $overdrives $times]
            lappend delays $delay_5mv
            set slowest($c) [expr {max($slowest($c), $delay_5mv)}]
        }
    }
} message]} {
    fail $message
}
cresmo::figure decision_ns [expr {1e9 * [tcl::mathfunc::max {*}$delays]}]
foreach c {0 1 2 3} {
    cresmo::figure decision${c}_ns [expr {1e9 * $slowest($c)}]
}
