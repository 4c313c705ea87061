namespace eval cresmo {}

# value of largest magnitude, sign kept
proc cresmo::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take a worst of"
    }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc cresmo::figure {name value {format %.4g}} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "'$name' is not a figure name"
    }
    if {![string is double -strict $value]} {
        error "figure $name has no number: '$value'"
    }
    puts "$name = [format $format $value]"
}
