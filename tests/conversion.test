package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

test conversion_start-1 {calibration ends on the first low clock after a high one} -body {
    cresmo::conversion_start {0 0 1.8 1.8 1.8 0 0 0 0 0 0 0} 0.9 3
} -result {4 8}

test conversion_start-2 {low clocks before calibration rises do not end it} -body {
    list [cresmo::conversion_start {0 0 0 0 0 0 1.8 0.1} 0.9 0] [cresmo::conversion_start {1.8 0} 0.9 32]
} -result {{6 7} {0 33}}

test conversion_start-3 {calibration that never rises or never falls fails} -body {
    list [catch {cresmo::conversion_start {0 0 0} 0.9 2} first] $first \
        [catch {cresmo::conversion_start {0 1.8 1.8} 0.9 2} second] $second
} -result {1 {calibration never ended} 1 {calibration never ended}}

test conversion_start-4 {a garbled level or start-up fails} -body {
    list [catch {cresmo::conversion_start {0 high 0} 0.9 2} first] $first \
        [catch {cresmo::conversion_start {0 1.8 0} 0.9 -1} second] $second
} -result {1 {calibration level 'high' is not a number} 1 {start-up must be a clock count, not '-1'}}

test dac_levels-1 {levels from the count of decisions above half the supply} -body {
    cresmo::dac_levels [dict create dec0 {0 1.8 1.8 1.8 1.8 0} dec1 {0 0 1.7 1.8 1.8 0} \
                            dec2 {0 0 0 1.8 1.8 1.8} dec3 {0 0 0 0 1.8 0.8}] 0.9
} -result {-1.0 -0.5 0.0 0.5 1.0 -0.5}

test dac_levels-2 {a missing decision column fails} -body {
    cresmo::dac_levels [dict create dec0 {0} dec1 {0} dec3 {0}] 0.9
} -returnCodes error -result {table has no column dec2}

# energies growing by 3 mW and 0.5 mW from t = 0, clocks of 25 ns
proc energy_table {} {
    set table [dict create time {} energy_vdd {} energy_vrefp {}]
    for {set k 0} {$k < 10} {incr k} {
        set t [expr {$k * 25e-9}]
        dict lappend table time $t
        dict lappend table energy_vdd [expr {3e-3 * $t + ($k >= 7 ? 1e-9 : 0)}]
        dict lappend table energy_vrefp [expr {0.5e-3 * $t}]
    }
    return $table
}

test window_power-1 {power is the energy drawn over the window divided by its length, summed over sources} -body {
    set watts [cresmo::window_power [energy_table] 2 4 {energy_vdd energy_vrefp}]
    expr {abs($watts - 3.5e-3) < 1e-12}
} -result 1

test window_power-2 {energy drawn after the window does not count, and a window over it does} -body {
    set inside [cresmo::window_power [energy_table] 1 5 energy_vdd]
    set over [cresmo::window_power [energy_table] 5 4 energy_vdd]
    list [expr {abs($inside - 3e-3) < 1e-12}] [expr {abs($over - (3e-3 + 1e-9 / 100e-9)) < 1e-12}]
} -result {1 1}

test window_power-3 {a window past the end of the table fails} -body {
    cresmo::window_power [energy_table] 6 4 energy_vdd
} -returnCodes error -result {table ends before the conversion window does}

test window_power-4 {a missing source column fails} -body {
    cresmo::window_power [energy_table] 1 4 {energy_vdd energy_vcm}
} -returnCodes error -result {table has no column energy_vcm}

cleanupTests
