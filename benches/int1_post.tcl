lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cresmo

set full_scale 0.8
set band 0.002

# a step's phi2 must run this long after phi2d for x1 to have settled, and x1 is read this long before
# phi2 starts to fall, ahead of the closing gates' kick
set settled_after 30e-9
set settled_lead 1e-9

proc column {table name} {
    if {![dict exists $table $name]} {
        error "wave table has no column $name"
    }
    return [dict get $table $name]
}

set run [file join $env(SIGNOFF_DIR) int1_wave.txt]
set table [cresmo::read_columns $run]
set times [column $table time]
set x1 [column $table x1]
set sampled [column $table sampled]
set input [column $table input]
set dac [column $table dac]
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)

# ordinary clocks run under cal and give the window; each integrating phi2 is a stretched step
set ordinary {}
set steps {}
foreach phase [cresmo::phase2_windows $table $vdd] {
    set length [expr {[dict get $phase hold] - [dict get $phase dac_edge]}]
    if {[dict get $phase reset]} {
        lappend ordinary $length
    } elseif {$length < $settled_after} {
        error "phi2 at [dict get $phase rise] integrates for [format %.3g [expr {$length * 1e9}]] ns,\
            too short to settle"
    } else {
        lappend steps $phase
    }
}
if {[llength $ordinary] == 0} {
    error "no ordinary phi2 under cal to take the window from"
}
set window [tcl::mathfunc::min {*}$ordinary]

set settle {}
set tracking {}
set step_error {}
set phase_end_error {}
set levels {}
foreach phase $steps {
    dict with phase {}
    set count [expr {round([cresmo::sample_at $times $dac [expr {$dac_edge + 1e-9}]] / $vdd)}]
    set u [expr {[cresmo::sample_at $times $input $sampled_at] / $full_scale}]
    set v [expr {($count - 2) / 2.0}]
    if {abs($u - $v) < 0.99} {
        continue
    }
    dict set levels [format %.2f $u] 1

    # the band is 0.2 % of the whole step from phi2 rising, around the value that x1 settles to
    set start [cresmo::sample_at $times $x1 $rise]
    set settled_at [expr {$hold - $settled_lead}]
    set settled [cresmo::sample_at $times $x1 $settled_at]
    set step [expr {$settled - $start}]
    set window_step [expr {$settled - [cresmo::sample_at $times $x1 $dac_edge]}]
    if {$window_step == 0} {
        error "x1 does not move after phi2d rises at $dac_edge"
    }
    set window_band [expr {$band * abs($step / $window_step)}]
    lappend settle [expr {1e9 * [cresmo::settle_time $times $x1 $dac_edge $settled_at $window_band]}]

    # where an ordinary phi2 would have ended
    set ideal [expr {($u - $v) / 2.0 * $full_scale}]
    set end [cresmo::sample_at $times $x1 [expr {$dac_edge + $window}]]
    lappend step_error [expr {100.0 * (($end - $start) / $ideal - 1)}]
    lappend phase_end_error [expr {100.0 * ($end - $settled) / $step}]

    # the top plates open at phi1 falling, so the charge is frozen there
    set error [expr {[cresmo::sample_at $times $sampled $sampled_at] + [cresmo::sample_at $times $input $sampled_at]}]
    lappend tracking [expr {1000.0 * $error}]
}

if {[dict size $levels] < 4} {
    error "full-scale steps found at [dict size $levels] input levels, expected 4: [dict keys $levels]"
}
cresmo::figure settle_ns [tcl::mathfunc::max {*}$settle]
cresmo::figure window_ns [expr {1e9 * $window}]
cresmo::figure phase_end_error_pct [cresmo::worst $phase_end_error]
cresmo::figure step_error_pct [cresmo::worst $step_error]
cresmo::figure tracking_error_mv [cresmo::worst $tracking]
cresmo::figure measured_steps [llength $settle] %d
