package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

proc write_case {name text} {
    set path [makeFile $text $name]
    return $path
}

# wrdata tables

test read_columns-1 {columns by name} -body {
    set path [write_case table1.txt "time v(a) v(b)\n0 1 2\n1e-9 3 4\n"]
    set table [cresmo::read_columns $path]
    list [dict get $table v(a)] [dict get $table v(b)] [dict get $table time]
} -result {{1 3} {2 4} {0 1e-9}}

test read_columns-2 {missing file fails} -body {
    cresmo::read_columns [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no table at *}

test read_columns-3 {ragged row fails} -body {
    cresmo::read_columns [write_case table3.txt "time v(a)\n0 1\n1 2 3\n"]
} -returnCodes error -match glob -result {line 3 of * has 3 fields, not 2}

test read_columns-4 {word in place of a number fails} -body {
    cresmo::read_columns [write_case table4.txt "time v(a)\n0 1\n1 nan\n"]
} -returnCodes error -match glob -result {*is not a number}

test read_columns-5 {table without header fails} -body {
    cresmo::read_columns [write_case table5.txt "0 1\n1 2\n"]
} -returnCodes error -match glob -result {table * has no header of names}

test read_columns-6 {empty table fails} -body {
    cresmo::read_columns [write_case table6.txt "time v(a)\n"]
} -returnCodes error -match glob -result {*has no rows}

test read_columns-7 {required columns present} -body {
    set table [cresmo::read_columns [write_case table7.txt "time v(a) v(b)\n0 1 2\n"] {time v(b)}]
    dict get $table v(b)
} -result 2

test read_columns-8 {a required column that is missing fails} -body {
    cresmo::read_columns [write_case table8.txt "time v(a)\n0 1\n"] {time v(a) v(b)}
} -returnCodes error -match glob -result {table * has no column v(b)}

test require_env-1 {variables that are set pass} -body {
    set ::env(CRESMO_TEST_A) 1
    set ::env(CRESMO_TEST_B) 0.9
    cresmo::require_env CRESMO_TEST_A CRESMO_TEST_B
} -cleanup {
    unset -nocomplain ::env(CRESMO_TEST_A) ::env(CRESMO_TEST_B)
} -result {}

test require_env-2 {a missing variable fails} -body {
    set ::env(CRESMO_TEST_A) 1
    unset -nocomplain ::env(CRESMO_TEST_B)
    cresmo::require_env CRESMO_TEST_A CRESMO_TEST_B
} -cleanup {
    unset -nocomplain ::env(CRESMO_TEST_A)
} -returnCodes error -result {CRESMO_TEST_A and CRESMO_TEST_B must be set}

test require_env-3 {an empty variable fails} -body {
    set ::env(CRESMO_TEST_A) ""
    cresmo::require_env CRESMO_TEST_A
} -cleanup {
    unset -nocomplain ::env(CRESMO_TEST_A)
} -returnCodes error -result {CRESMO_TEST_A must be set}

# interpolation and crossings

test interp-1 {midpoint} -body {
    cresmo::interp 1.5 {0 1 2} {0 10 30}
} -result 20.0

test interp-2 {outside the table fails} -body {
    cresmo::interp 3 {0 1 2} {0 10 30}
} -returnCodes error -match glob -result {*outside*}

test crossing-1 {rising edge of a ramp} -body {
    format %.4f [cresmo::crossing {0 1 2 3 4} {0 0 1 2 2} 0.9 rise 0]
} -result 1.9000

test crossing-2 {falling edge is not taken for a rising one} -body {
    format %.4f [cresmo::crossing {0 1 2 3 4 5} {2 1 0 1 2 2} 1.5 rise 0]
} -result 3.5000

test crossing-3 {falling edge} -body {
    format %.4f [cresmo::crossing {0 1 2 3 4 5} {2 1 0 1 2 2} 1.5 fall 0]
} -result 0.5000

test crossing-4 {no crossing fails} -body {
    cresmo::crossing {0 1 2} {0 0 0} 0.5 rise 0
} -returnCodes error -match glob -result {no rise crossing*}

test crossing-5 {unknown edge fails} -body {
    cresmo::crossing {0 1 2} {0 1 2} 0.5 up 0
} -returnCodes error -match glob -result {edge must be*}

# settling

proc exponential {tau step count dt} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $dt}]
        lappend times $t
        lappend values [expr {$step * (1 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

test settle_time-1 {single pole to 0.2 % takes 6.2 time constants} -body {
    lassign [exponential 1e-9 0.4 2000 1e-11] times values
    # the window ends at 20 tau, where the residue is 2e-9 of the step
    format %.3f [expr {[cresmo::settle_time $times $values 0 20e-9 0.002] / 1e-9}]
} -result 6.215

test settle_time-2 {a falling step settles the same} -body {
    lassign [exponential 1e-9 -0.4 2000 1e-11] times values
    format %.3f [expr {[cresmo::settle_time $times $values 0 20e-9 0.002] / 1e-9}]
} -result 6.215

test settle_time-3 {late ringing counts} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {0 1 1 1 1 1 1.01 1 1 1 1}
    format %.3f [cresmo::settle_time $times $values 0 10 0.002]
} -result 6.800

test settle_time-4 {no step fails} -body {
    cresmo::settle_time {0 1 2} {1 1 1} 0 2 0.002
} -returnCodes error -match glob -result {no step*}

# sinc2 decimation

test sinc2_mean-1 {constant input} -body {
    set levels [lrepeat 300 0.5]
    cresmo::sinc2_mean $levels 32 256
} -result 0.5

test sinc2_mean-2 {two levels alternating average to their mean} -body {
    set levels {}
    for {set i 0} {$i < 300} {incr i} {
        lappend levels [expr {$i % 2 ? 0.5 : 0.0}]
    }
    format %.4f [cresmo::sinc2_mean $levels 32 256]
} -result 0.2500

test sinc2_mean-3 {a ramp reads its centre, so the window sits where it is told} -body {
    set levels {}
    for {set i 0} {$i < 300} {incr i} {
        lappend levels $i
    }
    cresmo::sinc2_mean $levels 32 256
} -result 159.0

test sinc2_mean-4 {too few clocks fails} -body {
    cresmo::sinc2_mean [lrepeat 200 0] 32 256
} -returnCodes error -match glob -result {200 clocks*}

test sinc2_mean-5 {odd window fails} -body {
    cresmo::sinc2_mean [lrepeat 300 0] 0 255
} -returnCodes error -match glob -result {sinc2 window*}

test sinc2_mean-6 {garbled level fails} -body {
    cresmo::sinc2_mean [concat [lrepeat 100 0] x [lrepeat 199 0]] 0 256
} -returnCodes error -match glob -result {*not a number}

# flip points

test flip_point-1 {midway between the last 0 and the first 1} -body {
    cresmo::flip_point {-2 -1 0 1 2} {0 0 0 1 1}
} -result 0.5

test flip_point-2 {negative offset} -body {
    cresmo::flip_point {-2 -1 0 1 2} {0 1 1 1 1}
} -result -1.5

test flip_point-3 {a 1 to 0 step fails} -body {
    cresmo::flip_point {-2 -1 0 1 2} {1 1 0 0 0}
} -returnCodes error -match glob -result {*not a single 0 to 1 step*}

test flip_point-4 {no flip fails} -body {
    cresmo::flip_point {-2 -1 0 1 2} {0 0 0 0 0}
} -returnCodes error -match glob -result {decision never changes*}

test flip_point-5 {chatter fails} -body {
    cresmo::flip_point {-2 -1 0 1 2} {0 1 0 1 1}
} -returnCodes error -match glob -result {*3 changes}

test flip_point-6 {descending sweep fails} -body {
    cresmo::flip_point {2 1 0 -1 -2} {1 1 0 0 0}
} -returnCodes error -match glob -result {sweep is not ascending*}

test flip_point-7 {garbled decision fails} -body {
    cresmo::flip_point {0 1 2} {0 x 1}
} -returnCodes error -match glob -result {*neither 0 nor 1}

test flip_bracket-1 {last 0 and first 1} -body {
    cresmo::flip_bracket {-2 -1 0 1 2} {0 0 0 1 1}
} -result {0 1}

test flip_bound-1 {positive offset reads the upper end} -body {
    cresmo::flip_bound {-2.4 -2.2 -2.0 1.8 2.0 2.2} {0 0 0 0 1 1}
} -result 2.0

test flip_bound-2 {negative offset reads the lower end} -body {
    cresmo::flip_bound {-2.2 -2.0 -1.8 1.8 2.0 2.2} {0 0 1 1 1 1}
} -result -2.0

test flip_bound-3 {the farther end, not the midpoint, in either order of magnitudes} -body {
    list [cresmo::flip_bound {-1.2 -0.8 -0.4} {0 1 1}] [cresmo::flip_bound {0.4 0.8 1.2} {0 0 1}]
} -result {-1.2 1.2}

test flip_bound-4 {a step across zero reads the larger side} -body {
    list [cresmo::flip_bound {-0.6 0.2} {0 1}] [cresmo::flip_bound {-0.2 0.6} {0 1}]
} -result {-0.6 0.6}

test flip_bound-5 {garbled decision fails} -body {
    cresmo::flip_bound {0 1 2} {0 1 ?}
} -returnCodes error -match glob -result {*neither 0 nor 1}

test flip_bound-6 {empty sweep fails} -body {
    cresmo::flip_bound {} {}
} -returnCodes error -match glob -result {0 abscissae*}

# worst and figures

test worst-1 {largest magnitude, either order} -body {
    list [cresmo::worst {0.5 -1.5 1.0}] [cresmo::worst {1.0 -1.5 0.5}] [cresmo::worst {-0.2 0.3}] [cresmo::worst {0.3 -0.2}]
} -result {-1.5 -1.5 0.3 0.3}

test worst-2 {nothing to judge fails} -body {
    cresmo::worst {}
} -returnCodes error -result {no values to take a worst of}

test worst-3 {garbled value fails} -body {
    cresmo::worst {1 two 3}
} -returnCodes error -result {'two' is not a number}

test figure-1 {name = value} -body {
    cresmo::figure settle_ns 7.123456
} -output "settle_ns = 7.123\n"

test figure-2 {no number fails} -body {
    cresmo::figure settle_ns {}
} -returnCodes error -match glob -result {figure settle_ns has no number*}

test figure-3 {bad name fails} -body {
    cresmo::figure {Settle ns} 1
} -returnCodes error -match glob -result {*is not a figure name}

cleanupTests
