namespace eval cresmo {}

# last input that decided 0 and first that decided 1 in an ascending sweep with one 0 to 1 step
proc cresmo::flip_bracket {inputs decisions} {
    check_pairs $inputs $decisions
    set flips {}
    set previous_input {}
    set previous_decision {}
    foreach input $inputs decision $decisions {
        if {$decision ni {0 1}} {
            error "decision '$decision' is neither 0 nor 1"
        }
        if {$previous_input ne ""} {
            if {$input <= $previous_input} {
                error "sweep is not ascending at $input"
            }
            if {$decision != $previous_decision} {
                lappend flips [list $previous_input $input] $decision
            }
        }
        set previous_input $input
        set previous_decision $decision
    }
    if {[llength $flips] == 0} {
        error "decision never changes between [lindex $inputs 0] and [lindex $inputs end]"
    }
    if {[llength $flips] > 2 || [lindex $flips 1] != 1} {
        error "decision is not a single 0 to 1 step: [expr {[llength $flips] / 2}] changes"
    }
    return [lindex $flips 0]
}

# input midway between the last 0 and the first 1
proc cresmo::flip_point {inputs decisions} {
    lassign [flip_bracket $inputs $decisions] below above
    return [expr {($below + $above) / 2.0}]
}

# the end of the bracket farther from zero, so an offset is never read smaller than it may be
proc cresmo::flip_bound {inputs decisions} {
    lassign [flip_bracket $inputs $decisions] below above
    return [expr {abs($below) > abs($above) ? double($below) : double($above)}]
}

# flip-point shifts of a trim from its middle code to its lowest and highest codes, each
# positive where the higher code moves the flip point up. The range is the smaller shift.
proc cresmo::trim_shifts {flips codes} {
    if {[llength $flips] != 3 || [llength $codes] != 3} {
        error "need flip points at three codes, not [llength $flips] at [llength $codes]"
    }
    foreach flip $flips {
        if {![string is double -strict $flip] || [catch {expr {abs($flip) < 1e300}} finite] || !$finite} {
            error "flip point '$flip' is not a finite number"
        }
    }
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "code '$code' is not an integer"
        }
    }
    lassign $flips flip_lowest flip_middle flip_highest
    lassign $codes code_lowest code_middle code_highest
    if {!($code_lowest < $code_middle && $code_middle < $code_highest)} {
        error "codes $codes are not ascending"
    }

    set low [expr {double($flip_middle) - $flip_lowest}]
    set high [expr {double($flip_highest) - $flip_middle}]
    return [dict create low $low high $high range [expr {min($low, $high)}] \
                step [expr {(double($flip_highest) - $flip_lowest) / ($code_highest - $code_lowest)}]]
}
