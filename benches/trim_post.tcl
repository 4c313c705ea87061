lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require cresmo

# clock and level schedule of benches/trim.sp
set first_rise 50e-9
set period 25e-9
set staircase {7 19}
set sites {low mid high}
set codes {0 16 31}

proc fail {message} {
    puts stderr "trim_post: $message"
    exit 1
}

if {[catch {
    cresmo::require_env SIGNOFF_DIR SIGNOFF_VDD
    set vdd $env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]
    set names {v(lat)}
    foreach site $sites {
        lappend names v(inp_$site) v(inn_$site) v(d_$site)
    }
    set wave [cresmo::read_columns [file join $env(SIGNOFF_DIR) trim.txt] [linsert $names 0 time]]

    # input at the start of each latch pulse of the staircase, decision once held
    set all_times [dict get $wave time]
    lassign $staircase k0 k1
    for {set k $k0} {$k <= $k1} {incr k} {
        set rise [expr {$first_rise + $k * $period}]
        set i0 [expr {max(0, [lsearch -sorted -real -bisect $all_times [expr {$rise - 2e-9}]])}]
        set i1 [expr {[lsearch -sorted -real -bisect $all_times [expr {$rise + 12e-9}]] + 1}]
        set columns {}
        foreach name [linsert $names 0 time] {
            lappend columns [lrange [dict get $wave $name] $i0 $i1]
        }
        set times [lindex $columns 0]
        set lat [lindex $columns 1]
        set t_start [cresmo::crossing $times $lat [expr {0.1 * $vdd}] rise [expr {$rise - 1e-9}]]
        set t_latch [cresmo::crossing $times $lat $half rise $t_start]
        if {$t_latch > $rise + 1e-9} {
            error "latch clock of decision $k rises [expr {($t_latch - $rise) * 1e9}] ns late"
        }
        foreach site $sites {inp inn d} [lrange $columns 2 end] {
            lappend input($site) [expr {[cresmo::sample_at $times $inp $t_start] \
                                        - [cresmo::sample_at $times $inn $t_start]}]
            lappend decision($site) [expr {[cresmo::sample_at $times $d [expr {$t_latch + 8e-9}]] > $half}]
        }
    }

    set flips {}
    foreach site $sites {
        if {[catch {cresmo::flip_point $input($site) $decision($site)} flip]} {
            error "comparator at code [lindex $codes [lsearch $sites $site]]: $flip"
        }
        lappend flips $flip
    }
    set shifts [cresmo::trim_shifts $flips $codes]
} message]} {
    fail $message
}

foreach code $codes flip $flips {
    cresmo::figure flip_code${code}_mv [expr {1e3 * $flip}]
}
cresmo::figure shift_low_mv [expr {1e3 * [dict get $shifts low]}]
cresmo::figure shift_high_mv [expr {1e3 * [dict get $shifts high]}]
cresmo::figure range_mv [expr {1e3 * [dict get $shifts range]}]
cresmo::figure step_mv [expr {1e3 * [dict get $shifts step]}]
