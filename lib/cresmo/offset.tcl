namespace eval cresmo {}

# input midway between the last 0 and the first 1 of an ascending sweep
proc cresmo::flip_point {inputs decisions} {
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
                lappend flips [expr {($previous_input + $input) / 2.0}] $decision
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
