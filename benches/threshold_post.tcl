lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require cresmo

# clock and search of benches/threshold.sp
set first_rise 50e-9
set period 25e-9
set decisions 7
set shifts {low mid high}

# each comparator's ladder pair, as the quantizer connects it
set ladder_pairs {0 {tn3 tp3} 1 {tn1 tp1} 2 {tp1 tn1} 3 {tp3 tn3}}

proc fail {message} {
    puts stderr "threshold_post: $message"
    exit 1
}

if {[catch {
    cresmo::require_env SIGNOFF_DIR SIGNOFF_VDD
    set vdd $env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]

    set sites {ref}
    set names {v(lat0) v(inpref) v(innref) v(dref)}
    foreach shift $shifts {
        foreach node {tp3 tp1 tn1 tn3} {
            lappend names v(${node}_$shift)
        }
    }
    foreach shift $shifts {
        foreach c {0 1 2 3} {
            lappend sites ${c}_$shift
            lappend names v(inp${c}_$shift) v(inn${c}_$shift) v(d${c}_$shift)
        }
    }
    set wave [cresmo::read_columns [file join $env(SIGNOFF_DIR) threshold.txt] [linsert $names 0 time]]
    set times [dict get $wave time]
    set lat [dict get $wave v(lat0)]

    # input and ladder pair at the start of each latch pulse, decision once held
    for {set k 0} {$k < $decisions} {incr k} {
        set rise [expr {$first_rise + $k * $period}]
        set t_start [cresmo::crossing $times $lat [expr {0.1 * $vdd}] rise [expr {$rise - 1e-9}]]
        set t_latch [cresmo::crossing $times $lat $half rise $t_start]
        if {$t_latch > $rise + 1e-9} {
            error "latch clock of decision $k rises [expr {($t_latch - $rise) * 1e9}] ns late"
        }
        foreach site $sites {
            if {$site eq "ref"} {
                set inp v(inpref)
                set inn v(innref)
                set d v(dref)
            } else {
                lassign [split $site _] c shift
                set inp v(inp$site)
                set inn v(inn$site)
                set d v(d$site)
                lassign [dict get $ladder_pairs $c] refp refn
                lappend tap($site) [expr {[cresmo::sample_at $times [dict get $wave v(${refp}_$shift)] $t_start]
                                          - [cresmo::sample_at $times [dict get $wave v(${refn}_$shift)] $t_start]}]
            }
            lappend input($site) [expr {[cresmo::sample_at $times [dict get $wave $inp] $t_start]
                                        - [cresmo::sample_at $times [dict get $wave $inn] $t_start]}]
            lappend decision($site) [expr {[cresmo::sample_at $times [dict get $wave $d] [expr {$t_latch + 8e-9}]] > $half}]
        }
    }

    # errors against each comparator's own tap, less the offset that calibration removes. Each
    # input is taken against its tap at the same instant, because the kick of every decision
    # moves the taps.
    if {[catch {cresmo::search_bracket $input(ref) $decision(ref)} bracket(ref)]} {
        error "comparator ref: $bracket(ref)"
    }
    foreach site [lrange $sites 1 end] {
        set beyond [lmap value $input($site) level $tap($site) {expr {$value - $level}}]
        if {[catch {cresmo::search_bracket $beyond $decision($site)} bracket($site)]} {
            error "comparator $site: $bracket($site)"
        }
        set error($site) [cresmo::threshold_error $bracket($site) $bracket(ref) 0.0]
        set tap_mv($site) [expr {1e3 * [tcl::mathop::+ {*}$tap($site)] / [llength $tap($site)]}]
    }
} message]} {
    fail $message
}

lassign $bracket(ref) below above
cresmo::figure offset_mv [expr {1e3 * ($below + $above) / 2.0}]
foreach shift $shifts {
    set worst($shift) [cresmo::worst [lmap c {0 1 2 3} {set error(${c}_$shift)}]]
    foreach c {0 1 2 3} {
        cresmo::figure error${c}_${shift}_mv [expr {1e3 * $error(${c}_$shift)}]
    }
    cresmo::figure error_${shift}_mv [expr {1e3 * $worst($shift)}]
}
foreach c {0 1 2 3} {
    cresmo::figure tap${c}_mv $tap_mv(${c}_mid)
}
cresmo::figure threshold_error_mv [expr {1e3 * abs([cresmo::worst [lmap shift $shifts {set worst($shift)}]])}]
