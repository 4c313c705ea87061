namespace eval cresmo {}

# last clock of calibration and first clock of the conversion window, from a column sampled once a clock:
# calibration ends on the first clock that reads low after one that read high
proc cresmo::conversion_start {calibrate half startup} {
    if {![string is integer -strict $startup] || $startup < 0} {
        error "start-up must be a clock count, not '$startup'"
    }
    set seen_high 0
    set clock 0
    foreach value $calibrate {
        if {![string is double -strict $value]} {
            error "calibration level '$value' is not a number"
        }
        if {$value > $half} {
            set seen_high 1
        } elseif {$seen_high} {
            return [list [expr {$clock - 1}] [expr {$clock + $startup}]]
        }
        incr clock
    }
    error "calibration never ended"
}

# DAC level of each clock, in units of full scale, from the four comparator decisions
proc cresmo::dac_levels {table half} {
    foreach name {dec0 dec1 dec2 dec3} {
        if {![dict exists $table $name]} {
            error "table has no column $name"
        }
    }
    set levels {}
    foreach d0 [dict get $table dec0] d1 [dict get $table dec1] d2 [dict get $table dec2] d3 [dict get $table dec3] {
        set count 0
        foreach decision [list $d0 $d1 $d2 $d3] {
            incr count [expr {$decision > $half}]
        }
        lappend levels [expr {($count - 2) / 2.0}]
    }
    return $levels
}

# mean power in watts over clocks start to start + length, from columns of energy drawn from each source
proc cresmo::window_power {table start length sources} {
    if {![dict exists $table time]} {
        error "table has no column time"
    }
    set times [dict get $table time]
    set t_start [lindex $times $start]
    set t_end [lindex $times [expr {$start + $length}]]
    if {$t_start eq "" || $t_end eq ""} {
        error "table ends before the conversion window does"
    }
    set power 0.0
    foreach source $sources {
        if {![dict exists $table $source]} {
            error "table has no column $source"
        }
        set energy [dict get $table $source]
        set used [expr {[sample_at $times $energy $t_end] - [sample_at $times $energy $t_start]}]
        set power [expr {$power + $used / ($t_end - $t_start)}]
    }
    return $power
}
