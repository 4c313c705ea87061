namespace eval cresmo {}

# one MOS line of an extracted netlist: name, terminals, model and parameters, or {} for other lines
proc cresmo::mos_fields {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match {[Xx]*} [lindex $words 0]]
        || ![regexp {fet} [lindex $words 5]]} {
        return {}
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "parameter '$word' of [lindex $words 0] is not NAME=VALUE"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
            error "[lindex $words 0] has no number for $key"
        }
    }
    return [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $parameters]
}

# parallel MOS capacitors of a subcircuit (drain tied to source, same model, gate, body, width
# and length) become one instance with m, at the place of the first; its junction areas and
# perimeters are the group's mean, so the total is kept. Transistors keep one instance a finger,
# because ngspice drew no mismatch for the merged input pairs of the first comparator.
proc cresmo::merge_parallel {text} {
    set lines [split $text \n]
    foreach line $lines {
        if {[string match {+*} $line]} {
            error "continuation lines are not read: '$line'"
        }
    }

    set groups [dict create]
    set index 0
    foreach line $lines {
        set fields [mos_fields $line]
        lassign $fields name terminals model parameters
        lassign $terminals drain gate source body
        if {$fields ne "" && $drain eq $source} {
            set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
            set key [list $model $gate $body $drain \
                         [expr {double([dict get $parameters w])}] [expr {double([dict get $parameters l])}] \
                         [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create first $index line $fields members {}]
            }
            dict with groups $key {
                lappend members [list $count $parameters]
            }
            set owner($index) $key
        }
        incr index
    }

    set result {}
    set index 0
    foreach line $lines {
        if {![info exists owner($index)]} {
            lappend result $line
        } elseif {[dict get $groups $owner($index) first] == $index} {
            lappend result [merged_line [dict get $groups $owner($index)]]
        }
        incr index
    }
    return [join $result \n]
}

proc cresmo::merged_line {group} {
    lassign [dict get $group line] name terminals model parameters
    set total 0
    foreach member [dict get $group members] {
        incr total [lindex $member 0]
    }
    foreach key {ad as pd ps} {
        if {![dict exists $parameters $key]} {
            continue
        }
        set sum 0.0
        foreach member [dict get $group members] {
            lassign $member count values
            set sum [expr {$sum + $count * [dict get $values $key]}]
        }
        dict set parameters $key [format %.6g [expr {$sum / $total}]]
    }
    dict unset parameters m
    set words [concat [list $name] $terminals [list $model]]
    dict for {key value} $parameters {
        lappend words $key=$value
    }
    if {$total > 1} {
        lappend words m=$total
    }
    return [join $words " "]
}
