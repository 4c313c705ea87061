package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

proc shifts_mv {flips {codes {0 16 31}}} {
    set result {}
    dict for {name value} [cresmo::trim_shifts $flips $codes] {
        lappend result $name [format %.3f [expr {1e3 * $value}]]
    }
    return $result
}

test trim_shifts-1 {shifts, range and step of a trim} -body {
    shifts_mv {-0.0302 0.0001 0.0279}
} -result {low 30.300 high 27.800 range 27.800 step 1.874}

test trim_shifts-2 {the low side is the smaller} -body {
    shifts_mv {-0.0262 0.0001 0.0303}
} -result {low 26.300 high 30.200 range 26.300 step 1.823}

test trim_shifts-3 {a code moving the flip point down gives negative shifts} -body {
    shifts_mv {0.0279 0.0001 -0.0302}
} -result {low -27.800 high -30.300 range -30.300 step -1.874}

test trim_shifts-4 {one side turned the wrong way is the range} -body {
    shifts_mv {-0.0302 0.0001 -0.0040}
} -result {low 30.300 high -4.100 range -4.100 step 0.845}

test trim_shifts-5 {the step follows the codes given} -body {
    shifts_mv {-0.016 0 0.015} {0 8 15}
} -result {low 16.000 high 15.000 range 15.000 step 2.067}

test trim_shifts-6 {a missing flip point fails} -body {
    cresmo::trim_shifts {-0.03 0.028} {0 16 31}
} -returnCodes error -result {need flip points at three codes, not 2 at 3}

test trim_shifts-7 {a garbled flip point fails} -body {
    cresmo::trim_shifts {-0.03 x 0.028} {0 16 31}
} -returnCodes error -result {flip point 'x' is not a finite number}

test trim_shifts-8 {an empty flip point fails} -body {
    cresmo::trim_shifts {-0.03 {} 0.028} {0 16 31}
} -returnCodes error -result {flip point '' is not a finite number}

test trim_shifts-11 {a flip point that is not finite fails} -body {
    list [catch {cresmo::trim_shifts {-0.03 NaN 0.028} {0 16 31}} first] $first \
        [catch {cresmo::trim_shifts {-Inf 0 0.028} {0 16 31}} second] $second
} -result {1 {flip point 'NaN' is not a finite number} 1 {flip point '-Inf' is not a finite number}}

test trim_shifts-9 {codes out of order fail} -body {
    cresmo::trim_shifts {-0.03 0 0.028} {0 31 16}
} -returnCodes error -result {codes 0 31 16 are not ascending}

test trim_shifts-10 {a garbled code fails} -body {
    cresmo::trim_shifts {-0.03 0 0.028} {0 16 3x}
} -returnCodes error -result {code '3x' is not an integer}

test search_bracket-1 {a bisection in any order gives the bracket about its flip} -body {
    cresmo::search_bracket {0 0.008 0.004 0.002 0.003 0.0025} {0 1 1 0 1 1}
} -result {0.002 0.0025}

test search_bracket-2 {a flip that turns back fails} -body {
    cresmo::search_bracket {0 0.008 0.004 0.002} {1 0 1 0}
} -returnCodes error -match glob -result {decision is not a single 0 to 1 step*}

test search_bracket-3 {one input decided twice fails} -body {
    cresmo::search_bracket {0 0.004 0.004} {0 0 1}
} -returnCodes error -result {input 0.004 was decided twice}

test search_bracket-4 {a garbled input fails} -body {
    cresmo::search_bracket {0 x 0.004} {0 1 1}
} -returnCodes error -match glob -result {expected floating-point number*}

test search_bracket-5 {inputs and decisions of unequal length fail} -body {
    cresmo::search_bracket {0 0.004} {0 1 1}
} -returnCodes error -result {2 abscissae against 3 values}

test threshold_error-1 {error against the tap, less the trimmed offset, far end of its interval} -body {
    format %.4f [expr {1e3 * [cresmo::threshold_error {0.0620 0.0621} {0.0003 0.0004} 0.0615]}]
} -result 0.3000

test threshold_error-2 {a flip inside a negative tap gives a positive error} -body {
    format %.4f [expr {1e3 * [cresmo::threshold_error {-0.0600 -0.0599} {0.0003 0.0004} -0.0615]}]
} -result 1.3000

test threshold_error-3 {the end farther from zero is taken in both orders} -body {
    list [format %.4f [expr {1e3 * [cresmo::threshold_error {0.0203 0.0204} {-0.0001 0.0001} 0.0205]}]] \
        [format %.4f [expr {1e3 * [cresmo::threshold_error {0.0206 0.0207} {-0.0001 0.0001} 0.0205]}]]
} -result {-0.3000 0.3000}

test threshold_error-4 {a garbled tap fails} -body {
    cresmo::threshold_error {0.0620 0.0621} {0.0003 0.0004} {}
} -returnCodes error -result {'' is not a number}

test threshold_error-5 {a bracket of one input fails} -body {
    cresmo::threshold_error {0.0620} {0.0003 0.0004} 0.0615
} -returnCodes error -result {a bracket needs two inputs}

# threshold_post on a synthetic run of benches/threshold.sp: latch pulses at 50 ns + k 25 ns, each
# comparator bisecting 4 mV down to 125 uV about its tap, and deciding 1 above its own threshold
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases waves.tcl]

proc threshold_signals {errors offset {never {}}} {
    set vdd 1.8
    set taps {tp3 0.93 tp1 0.91 tn1 0.89 tn3 0.87}
    set pairs {0 {tn3 tp3} 1 {tn1 tp1} 2 {tp1 tn1} 3 {tp3 tn3}}
    set lat {0 0}
    for {set k 0} {$k < 7} {incr k} {
        set rise [expr {50e-9 + $k * 25e-9}]
        lappend lat $rise 0 [expr {$rise + 0.2e-9}] $vdd [expr {$rise + 12.5e-9}] $vdd \
            [expr {$rise + 12.7e-9}] 0
    }
    set signals [dict create v(lat0) $lat]
    foreach shift {low mid high} {
        foreach {name level} $taps {
            dict set signals v(${name}_$shift) [list 0 $level 300e-9 $level]
        }
    }
    set sites [list ref 0.0 [expr {$offset}]]
    foreach shift {low mid high} {
        foreach c {0 1 2 3} {
            lassign [dict get $pairs $c] refp refn
            set tap [expr {[dict get $taps $refp] - [dict get $taps $refn]}]
            set error [expr {[dict exists $errors ${c}_$shift] ? [dict get $errors ${c}_$shift] : 0.3e-3}]
            lappend sites ${c}_$shift $tap [expr {$tap + $offset + $error}]
        }
    }
    foreach {site nominal threshold} $sites {
        set x $nominal
        set inp [list 0 [expr {0.9 + $x / 2}]]
        set inn [list 0 [expr {0.9 - $x / 2}]]
        set d {0 0}
        foreach k {0 1 2 3 4 5 6} step {4e-3 2e-3 1e-3 0.5e-3 0.25e-3 0.125e-3 0} {
            set rise [expr {50e-9 + $k * 25e-9}]
            set decision [expr {$x > $threshold && $site ni $never}]
            lappend d [expr {$rise + 1e-9}] [lindex $d end] [expr {$rise + 1.1e-9}] [expr {$decision * $vdd}]
            set x [expr {$decision ? $x - $step : $x + $step}]
            lappend inp [expr {$rise + 15e-9}] [lindex $inp end] [expr {$rise + 15.1e-9}] [expr {0.9 + $x / 2}]
            lappend inn [expr {$rise + 15e-9}] [lindex $inn end] [expr {$rise + 15.1e-9}] [expr {0.9 - $x / 2}]
        }
        if {$site eq "ref"} {
            dict set signals v(inpref) $inp
            dict set signals v(innref) $inn
            dict set signals v(dref) $d
        } else {
            dict set signals v(inp$site) $inp
            dict set signals v(inn$site) $inn
            dict set signals v(d$site) $d
        }
    }
    return $signals
}

proc threshold_post {signals} {
    set dir [makeDirectory threshold_run]
    waves::write_pwl [file join $dir threshold.txt] $signals
    set status [catch {
        exec env SIGNOFF_DIR=$dir SIGNOFF_VDD=1.8 tclsh [file join $::root benches threshold_post.tcl] 2>@1
    } output]
    removeDirectory threshold_run
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

test threshold_post-1 {errors against the taps, less the trimmed offset, with their signs} -body {
    lassign [threshold_post [threshold_signals {3_high 1.2e-3 0_low -0.9e-3} -1.5e-3]] status figures
    list $status \
        [expr {abs([dict get $figures threshold_error_mv] - 1.2) <= 0.25}] \
        [expr {abs([dict get $figures error0_low_mv] + 0.9) <= 0.25}] \
        [expr {abs([dict get $figures error2_mid_mv] - 0.3) <= 0.25}] \
        [expr {abs([dict get $figures offset_mv] + 1.5) <= 0.125}] \
        [dict get $figures tap3_mv]
} -result {0 1 1 1 1 60}

test threshold_post-2 {the worst is the error of largest size in either order} -body {
    lassign [threshold_post [threshold_signals {3_high 0.9e-3 0_low -1.4e-3} 0.0]] status figures
    list $status [expr {abs([dict get $figures threshold_error_mv] - 1.4) <= 0.25}] \
        [expr {abs([dict get $figures error_low_mv] + 1.4) <= 0.25}]
} -result {0 1 1}

test threshold_post-3 {a comparator that never flips fails} -body {
    lassign [threshold_post [threshold_signals {} 0.0 2_mid]] status figures output
    list $status [string match {*comparator 2_mid: decision never changes*} $output]
} -result {1 1}

test threshold_post-4 {a missing column fails} -body {
    set signals [threshold_signals {} 0.0]
    dict unset signals v(tn1_high)
    lassign [threshold_post $signals] status figures output
    list $status [string match {*v(tn1_high)*} $output]
} -result {1 1}

test threshold_post-5 {a missing table fails} -body {
    set dir [makeDirectory threshold_run]
    set status [catch {
        exec env SIGNOFF_DIR=$dir SIGNOFF_VDD=1.8 tclsh [file join $::root benches threshold_post.tcl] 2>@1
    } output]
    removeDirectory threshold_run
    list $status [string match {threshold_post:*} $output]
} -result {1 1}

rename threshold_signals {}
rename threshold_post {}

rename shifts_mv {}
cleanupTests
