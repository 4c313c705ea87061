namespace eval cresmo {
    variable limits_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
                              signoff cresmo.limits.toml]
}

# name process vdd temp of each [[corner]] table of a limits file, in file order
proc cresmo::read_corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corners {}
    set inside 0
    set keys {name process vdd temp}
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                foreach key $keys {
                    if {![dict exists $current $key]} {
                        error "a corner of $path has no $key"
                    }
                    lappend corners [dict get $current $key]
                }
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value] && $key in $keys} {
            set value [string trim $value {"}]
            if {$key in {vdd temp} && ![string is double -strict $value]} {
                error "corner $key '$value' in $path is not a number"
            }
            dict set current $key $value
        }
    }
    if {[llength $corners] == 0} {
        error "$path has no corner"
    }
    return $corners
}

# the signoff corner and the vdd and temp to run it at; the supply and temperature may lie
# anywhere between the extremes of the locked corners
proc cresmo::corner_run {corner {vdd {}} {temp {}}} {
    variable limits_path
    set corners [read_corners $limits_path]
    set matches {}
    set known {}
    foreach {name process nominal_vdd nominal_temp} $corners {
        if {$corner eq $name || $corner eq $process} {
            lappend matches $name $nominal_vdd $nominal_temp
        }
        lappend known $name $process
        lappend supplies $nominal_vdd
        lappend temperatures $nominal_temp
    }
    if {[llength $matches] == 0} {
        error "unknown corner '$corner'; use one of [join [lsort -unique $known] {, }]"
    }
    foreach {key label values} [list vdd supply $supplies temp temperature $temperatures] {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set value [set $key]
        if {$value eq ""} {
            continue
        }
        # written so that NaN, which fails every comparison, is refused too
        if {![string is double -strict $value] || !($value >= $low && $value <= $high)} {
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

# a make argument of the kinds the targets take (amplitude, samples, jobs), returned as given or refused with the reason
proc cresmo::check_argument {kind value} {
    switch -- $kind {
        amplitude {
            # the model does not clip, so a full-scale tone or more means nothing
            if {![string is double -strict $value] || !($value >= -120 && $value < 0)} {
                error "amplitude '$value' is not a level from -120 to below 0 dBFS"
            }
        }
        samples {
            if {![string is integer -strict $value] || $value < 2} {
                error "sample count '$value' is not a whole number of at least 2"
            }
        }
        jobs {
            if {![string is integer -strict $value] || $value < 1} {
                error "job count '$value' is not a whole number of at least 1"
            }
        }
        default {
            error "unknown argument kind '$kind'"
        }
    }
    return $value
}
