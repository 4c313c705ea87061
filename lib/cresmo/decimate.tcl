namespace eval cresmo {}

# one sinc2 output: a triangular window of length samples (two boxes of length/2)
proc cresmo::sinc2_weights {length} {
    if {![string is integer -strict $length] || $length < 2 || $length % 2} {
        error "sinc2 window must be an even count of at least 2, not '$length'"
    }
    set half [expr {$length / 2}]
    set weights {}
    for {set k 0} {$k < $length - 1} {incr k} {
        lappend weights [expr {$k < $half ? $k + 1 : $length - 1 - $k}]
    }
    return $weights
}

proc cresmo::sinc2_mean {levels start length} {
    set weights [sinc2_weights $length]
    if {![string is integer -strict $start] || $start < 0} {
        error "start must be a clock count, not '$start'"
    }
    if {[llength $levels] < $start + $length} {
        error "[llength $levels] clocks, window needs [expr {$start + $length}]"
    }
    set sum 0.0
    set total 0
    foreach weight $weights level [lrange $levels $start [expr {$start + $length - 2}]] {
        if {![string is double -strict $level]} {
            error "level '$level' is not a number"
        }
        set sum [expr {$sum + $weight * $level}]
        incr total $weight
    }
    return [expr {$sum / $total}]
}
