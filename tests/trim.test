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

rename shifts_mv {}
cleanupTests
