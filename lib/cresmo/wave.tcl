namespace eval cresmo {}

# environment variables that a bench script cannot run without
proc cresmo::require_env {args} {
    foreach name $args {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "[join $args { and }] must be set"
        }
    }
}

# wrdata table with a header of vector names (wr_singlescale, wr_vecnames)
proc cresmo::read_columns {path {required {}}} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "table $path has no rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "table $path has no header of names"
        }
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "line $row of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "line $row of $path: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    foreach name $required {
        if {![dict exists $table $name]} {
            error "table $path has no column $name"
        }
    }
    return $table
}

proc cresmo::check_pairs {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
        error "[llength $xs] abscissae against [llength $ys] values"
    }
}

# linear interpolation in a table of ascending xs
proc cresmo::interp {x xs ys} {
    check_pairs $xs $ys
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] .. [lindex $xs end]"
    }
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys 0]
}

proc cresmo::sample_at {times values t} {
    return [interp $t $times $values]
}

# first crossing of level at or after t_from, interpolated
proc cresmo::crossing {times values level edge t_from} {
    check_pairs $times $values
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $t_from} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / double($v1 - $v0)}]
            if {$t >= $t_from} {
                return $t
            }
        }
    }
    error "no $edge crossing of $level after $t_from"
}

# last time the error to the final value exceeds band times the step, from t_start
proc cresmo::settle_time {times values t_start t_end band} {
    check_pairs $times $values
    if {$t_end <= $t_start} {
        error "settling window $t_start .. $t_end is empty"
    }
    set initial [interp $t_start $times $values]
    set final [interp $t_end $times $values]
    set step [expr {abs($final - $initial)}]
    if {$step == 0} {
        error "no step between $t_start and $t_end"
    }
    set limit [expr {$band * $step}]

    set last $t_start
    set previous_t $t_start
    set previous_error [expr {abs($initial - $final)}]
    foreach t $times v $values {
        if {$t <= $t_start} {
            continue
        }
        if {$t > $t_end} {
            break
        }
        set error [expr {abs($v - $final)}]
        if {$previous_error > $limit && $error <= $limit} {
            set last [expr {$previous_t + ($t - $previous_t) * ($previous_error - $limit) / ($previous_error - $error)}]
        } elseif {$error > $limit} {
            set last $t
        }
        set previous_t $t
        set previous_error $error
    }
    return [expr {$last - $t_start}]
}

# every phi2 window of an integrator table from t_from on: its edges, the end of phi1 before it, the
# rise of phi2d inside it, where phi2 starts to fall, and whether cal held the integrators through it.
# The benches ramp the supply for 20 ns, and the clock generator's phases during the ramp are not
# windows, so the search starts at 25 ns unless told otherwise.
proc cresmo::phase2_windows {table vdd {t_from 25e-9}} {
    foreach name {time phase1 phase2 phase2d reset} {
        if {![dict exists $table $name]} {
            error "wave table has no column $name"
        }
        set $name [dict get $table $name]
    }
    set half [expr {$vdd / 2.0}]
    set windows {}
    set t $t_from
    while {![catch {crossing $time $phase2 $half rise $t} rise]} {
        if {[catch {crossing $time $phase2 $half fall $rise} fall]} {
            break
        }
        set t $fall
        set sampled_at [crossing $time $phase1 $half fall [expr {$rise - 2e-9}]]
        if {$sampled_at > $rise} {
            error "phi1 does not fall before phi2 rises at $rise"
        }

        # phi2d rises with phi2 and, under mismatch, can lead it by a few picoseconds, so its edge is
        # looked for from the end of phi1
        set dac_edge [crossing $time $phase2d $half rise $sampled_at]

        # the window closes where phi2 starts to fall, ahead of the gates' own kick into x1
        set hold [crossing $time $phase2 [expr {0.9 * $vdd}] fall $rise]
        if {$dac_edge >= $hold} {
            error "phi2d does not rise inside the phi2 that starts at $rise"
        }
        set held [expr {[sample_at $time $reset [expr {($rise + $fall) / 2}]] > $half}]
        lappend windows [dict create rise $rise hold $hold sampled_at $sampled_at dac_edge $dac_edge reset $held]
    }
    return $windows
}
