lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require cresmo

# clock and level schedule of benches/cal.sp
set first_fall 50e-9
set period 25e-9
set before_levels {0 19}
set decision_levels {60 67}
set after_levels {67 85}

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

if {[catch {
    cresmo::require_env SIGNOFF_DIR SIGNOFF_VDD
    set vdd $env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]
    set wave [cresmo::read_columns [file join $env(SIGNOFF_DIR) quantizer.txt] \
                  {time v(lat) v(qp) v(qn) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3)}]
    set logic [cresmo::read_columns [file join $env(SIGNOFF_DIR) logic.txt]]

    # one evaluation per level: input at the latch instant, decision time, held decision
    set last_level [lindex $after_levels 1]
    for {set k 0} {$k <= $last_level} {incr k} {
        set fall [expr {$first_fall + ($k + 1) * $period}]
        lassign [window $wave {v(lat) v(qp) v(qn) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3)} \
                     [expr {$fall - 2e-9}] [expr {$fall + 12e-9}]] \
            times lat qp qn inp inn d0 d1 d2 d3
        set t_start [cresmo::crossing $times $lat [expr {0.1 * $vdd}] rise [expr {$fall - 1e-9}]]
        set t_latch [cresmo::crossing $times $lat $half rise $t_start]
        if {$t_latch > $fall + 2e-9} {
            error "latch clock of level $k rises [expr {($t_latch - $fall) * 1e9}] ns after the clock"
        }
        set q($k) [expr {[cresmo::sample_at $times $qp $t_start] - [cresmo::sample_at $times $qn $t_start]}]
        set u($k) [expr {[cresmo::sample_at $times $inp $t_start] - [cresmo::sample_at $times $inn $t_start]}]
        foreach c {0 1 2 3} values [list $d0 $d1 $d2 $d3] {
            set level [cresmo::sample_at $times $values [expr {$t_latch + 8e-9}]]
            set decision($c,$k) [expr {$level > $half}]
            set edge [expr {$decision($c,$k) ? "rise" : "fall"}]
            if {$k > 0 && $decision($c,$k) != $decision($c,[expr {$k - 1}])} {
                set delay($c,$k) [expr {[cresmo::crossing $times $values $half $edge $t_latch] - $t_latch}]
            }
        }
    }

    # offsets before and after trim, at the comparator input
    foreach c {0 1 2 3} {
        foreach phase {before after} {
            lassign [set ${phase}_levels] k0 k1
            set inputs {}
            set decisions {}
            for {set k $k0} {$k <= $k1} {incr k} {
                lappend inputs $q($k)
                lappend decisions $decision($c,$k)
            }
            set offset($phase,$c) [cresmo::flip_point $inputs $decisions]
        }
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

    # trim step from the comparators moved at least three codes
    set steps {}
    foreach c {0 1 2 3} {
        set moved [expr {$code($c) - 16}]
        if {abs($moved) >= 3} {
            lappend steps [expr {($offset(after,$c) - $offset(before,$c)) / $moved}]
        }
    }

    lassign $before_levels k0 k1
    set scale [expr {($q($k1) - $q($k0)) / ($u($k1) - $u($k0))}]
} message]} {
    fail $message
}

cresmo::figure cal_clocks $clocks
set residuals {}
foreach c {0 1 2 3} {
    lappend residuals [expr {1e3 * $offset(after,$c)}]
}
cresmo::figure residual_offset_mv [expr {abs([cresmo::worst $residuals])}]
if {[llength $steps] > 0} {
    cresmo::figure trim_step_mv [expr {1e3 * [tcl::mathop::+ {*}$steps] / [llength $steps]}]
} else {
    puts stderr "cal_post: no comparator moved three codes, so no trim step"
}
cresmo::figure adder_scale $scale
foreach c {0 1 2 3} {
    cresmo::figure trim${c}_code $code($c) %d
    cresmo::figure offset_before${c}_mv [expr {1e3 * $offset(before,$c)}]
    cresmo::figure offset_after${c}_mv [expr {1e3 * $offset(after,$c)}]
}

# the decision time comes last, so a comparator left far from zero still shows its offsets
if {[catch {
    # decision time at 5 mV beyond each flip, both polarities
    set delays {}
    foreach c {0 1 2 3} {
        set slowest($c) 0
        foreach polarity {1 0} {
            set points {}
            lassign $decision_levels k0 k1
            for {set k $k0} {$k <= $k1} {incr k} {
                if {$decision($c,$k) == $polarity && [info exists delay($c,$k)]} {
                    set overdrive [expr {abs($q($k) - $offset(after,$c))}]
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
