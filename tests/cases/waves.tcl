# synthetic wave tables for the benches' post scripts, written as wrdata with a header of names

namespace eval waves {}

# a table sampled every step seconds from 0 to stop; columns maps each name to a command prefix
# that is called with the time and returns the value
proc waves::write {path stop step columns} {
    set channel [open $path w]
    puts $channel [join [concat time [dict keys $columns]] " "]
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set row [list [format %.6e $t]]
        dict for {name command} $columns {
            lappend row [format %.6e [{*}$command $t]]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# a pulse train of height vdd that rises over 0.2 ns at first + k period and lasts width
proc waves::clock {first period width vdd t} {
    set k [expr {floor(($t - $first) / $period)}]
    set since [expr {$t - $first - $k * $period}]
    if {$k < 0} {
        return 0.0
    }
    if {$since < 0.2e-9} {
        return [expr {$vdd * $since / 0.2e-9}]
    }
    if {$since < $width} {
        return $vdd
    }
    if {$since < $width + 0.2e-9} {
        return [expr {$vdd * (1 - ($since - $width) / 0.2e-9)}]
    }
    return 0.0
}

# index of the clock period that a time falls in, counted from first less lead, held within k0 .. k1
proc waves::period_index {first period lead k0 k1 t} {
    set k [expr {int(floor(($t - $first + $lead) / $period))}]
    return [expr {min(max($k, $k0), $k1)}]
}

# a table of piecewise-linear signals, each given as a flat list of ascending breakpoints t v t v ...,
# written at the union of their breakpoints so that the post scripts' linear reads are exact
proc waves::write_pwl {path signals} {
    set times {}
    dict for {name points} $signals {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set channel [open $path w]
    puts $channel [join [concat time [dict keys $signals]] " "]
    dict for {name points} $signals {
        set xs($name) {}
        set ys($name) {}
        foreach {t v} $points {
            lappend xs($name) $t
            lappend ys($name) $v
        }
    }
    foreach t $times {
        set row [list [format %.9e $t]]
        dict for {name points} $signals {
            lappend row [format %.9e [waves::at $xs($name) $ys($name) $t]]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc waves::at {xs ys t} {
    set i [lsearch -sorted -real -bisect $xs $t]
    if {$i < 0} {
        return [lindex $ys 0]
    }
    if {$i >= [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($t - $x0) / ($x1 - $x0)}]
}
