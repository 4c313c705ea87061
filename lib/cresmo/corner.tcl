namespace eval cresmo {
    # name process vdd temp, as in signoff/cresmo.limits.toml
    variable corners {
        tt      tt 1.8  27
        ss_cold ss 1.62 -40
        ss_hot  ss 1.62 85
        ff_hot  ff 1.98 85
    }
}

# the signoff corner and the vdd and temp to run it at
proc cresmo::corner_run {corner {vdd {}} {temp {}}} {
    variable corners
    set matches {}
    foreach {name process nominal_vdd nominal_temp} $corners {
        if {$corner eq $name || $corner eq $process} {
            lappend matches $name $nominal_vdd $nominal_temp
        }
    }
    if {[llength $matches] == 0} {
        set known {}
        foreach {name process nominal_vdd nominal_temp} $corners {
            lappend known $name $process
        }
        set known [lsort -unique $known]
        error "unknown corner '$corner'; use one of [join $known {, }]"
    }
    foreach {key label low high} {vdd supply 1.62 1.98 temp temperature -40 85} {
        set value [set $key]
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            error "$label '$value' is outside $low to $high"
        }
    }

    # of the corners of that process, the one nearest in temperature
    set best {}
    foreach {name nominal_vdd nominal_temp} $matches {
        set distance [expr {$temp eq "" ? 0 : abs($temp - $nominal_temp)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $name $nominal_vdd $nominal_temp]
        }
    }
    lassign $best distance name nominal_vdd nominal_temp
    if {$vdd eq ""} {
        set vdd $nominal_vdd
    }
    if {$temp eq ""} {
        set temp $nominal_temp
    }
    return [list $name $vdd $temp]
}

# signoff sim options from named words corner=C vdd=V temp=T; an empty value takes the corner's own
proc cresmo::corner_options {words} {
    set values [dict create corner {} vdd {} temp {}]
    foreach word $words {
        if {![regexp {^([a-z]+)=(.*)$} $word -> name value]} {
            error "'$word' is not NAME=VALUE"
        }
        if {![dict exists $values $name]} {
            error "unknown argument '$name'; use [join [dict keys $values] {, }]"
        }
        dict set values $name $value
    }
    if {[dict get $values corner] eq ""} {
        error "no corner given"
    }
    lassign [corner_run [dict get $values corner] [dict get $values vdd] [dict get $values temp]] name vdd temp
    return "--corner $name --at vdd=$vdd --at temp=$temp"
}
