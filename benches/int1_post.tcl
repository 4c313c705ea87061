lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cresmo

set full_scale 0.8
set band 0.002

proc column {table name} {
    if {![dict exists $table $name]} {
        error "wave table has no column $name"
    }
    return [dict get $table $name]
}

# one row per phi2 that integrates (cal low): its window, the dac edge, dac level, input and the p1 sampling instant
proc transfers {times table vdd} {
    set phase1 [column $table phase1]
    set phase2 [column $table phase2]
    set phase2d [column $table phase2d]
    set reset [column $table reset]
    set dac [column $table dac]
    set half [expr {$vdd / 2.0}]
    set rows {}
    set t 25e-9
    while {![catch {cresmo::crossing $times $phase2 $half rise $t} rise]} {
        if {[catch {cresmo::crossing $times $phase2 $half fall $rise} fall]} {
            break
        }
        set t $fall
        if {[cresmo::sample_at $times $reset [expr {($rise + $fall) / 2}]] > $half} {
            continue
        }
        set sampled_at [cresmo::crossing $times $phase1 $half fall [expr {$rise - 2e-9}]]
        if {$sampled_at > $rise} {
            error "phi1 does not fall before phi2 rises at $rise"
        }
        # phi2d rises with phi2 and can lead it by a few picoseconds, so its edge is looked for from
        # the end of phi1
        set dac_edge [cresmo::crossing $times $phase2d $half rise $sampled_at]
        if {$dac_edge >= $fall} {
            error "phi2d does not rise inside the phi2 that starts at $rise"
        }
        set count [expr {round([cresmo::sample_at $times $dac [expr {$dac_edge + 1e-9}]] / $vdd)}]

        # the window closes where phi2 starts to fall, ahead of the gate's own kick into x1
        set hold [cresmo::crossing $times $phase2 [expr {0.9 * $vdd}] fall $rise]
        lappend rows [list $rise $hold $dac_edge $sampled_at $count]
    }
    return $rows
}

set run [file join $env(SIGNOFF_DIR) int1_wave.txt]
set table [cresmo::read_columns $run]
set times [column $table time]
set x1 [column $table x1]
set sampled [column $table sampled]
set input [column $table input]
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)

set settle {}
set window {}
set tracking {}
set step_error {}
set levels {}
foreach row [transfers $times $table $vdd] {
    lassign $row rise hold dac_edge sampled_at count
    set u [expr {[cresmo::sample_at $times $input $sampled_at] / $full_scale}]
    set v [expr {($count - 2) / 2.0}]
    if {abs($u - $v) < 0.99} {
        continue
    }
    dict set levels [format %.2f $u] 1

    set ideal [expr {($u - $v) / 2.0 * $full_scale}]
    set final [cresmo::sample_at $times $x1 $hold]
    set step [expr {$final - [cresmo::sample_at $times $x1 $rise]}]
    lappend step_error [expr {100.0 * ($step / $ideal - 1)}]

    # the dac step starts at phi2d; the band stays 0.2 % of the whole step from phi2 rising
    set window_step [expr {$final - [cresmo::sample_at $times $x1 $dac_edge]}]
    if {$window_step == 0} {
        error "x1 does not move after phi2d rises at $dac_edge"
    }
    set window_band [expr {$band * abs($step / $window_step)}]
    lappend settle [expr {1e9 * [cresmo::settle_time $times $x1 $dac_edge $hold $window_band]}]
    lappend window [expr {1e9 * ($hold - $dac_edge)}]

    # the top plates open at phi1 falling, so the charge is frozen there
    set error [expr {[cresmo::sample_at $times $sampled $sampled_at] + [cresmo::sample_at $times $input $sampled_at]}]
    lappend tracking [expr {1000.0 * $error}]
}

if {[dict size $levels] < 4} {
    error "full-scale steps found at [dict size $levels] input levels, expected 4: [dict keys $levels]"
}
cresmo::figure settle_ns [tcl::mathfunc::max {*}$settle]
cresmo::figure window_ns [tcl::mathfunc::min {*}$window]
cresmo::figure tracking_error_mv [cresmo::worst $tracking]
cresmo::figure step_error_pct [cresmo::worst $step_error]
cresmo::figure measured_steps [llength $settle] %d
