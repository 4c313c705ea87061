package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

# values printed in ngspice logs

set caps_log {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tap_inner = 2.5641025174e-02
tap_outer = 7.6923075772e-02
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cdac0_p = 9.8124497731e-13
cdac0 = 9.8124497732e-13
ci1 = 7.8499600000e-12
Note: Simulation executed from .control section
}

test log_values-1 {values by name, other lines skipped} -body {
    set values [cresmo::log_values [makeFile $caps_log blocks1.log] {cdac0 ci1 tap_outer}]
    list [dict get $values cdac0] [dict get $values ci1] [dict get $values tap_outer] [dict size $values]
} -result {9.8124497732e-13 7.8499600000e-12 7.6923075772e-02 3}

test log_values-2 {a value that is missing fails} -body {
    cresmo::log_values [makeFile $caps_log blocks2.log] {cdac0 cdac1}
} -returnCodes error -match glob -result {* has no value for cdac1}

test log_values-3 {an empty value fails} -body {
    cresmo::log_values [makeFile "ota1_gain_db =\n" blocks3.log] {ota1_gain_db}
} -returnCodes error -match glob -result {*: ota1_gain_db is '', not a number}

test log_values-4 {a value that is not finite fails} -body {
    cresmo::log_values [makeFile "ota1_gain_db = nan\n" blocks4.log] {ota1_gain_db}
} -returnCodes error -match glob -result {*: ota1_gain_db is 'nan', not a number}

test log_values-5 {a value printed twice fails} -body {
    cresmo::log_values [makeFile "ci1 = 8e-12\nci1 = 8e-12\n" blocks5.log] {ci1}
} -returnCodes error -match glob -result {* gives ci1 twice}

test log_values-6 {a missing log fails} -body {
    cresmo::log_values [file join [temporaryDirectory] absent.log] {ci1}
} -returnCodes error -match glob -result {no log at *}

test check_log-1 {a clean log passes} -body {
    cresmo::check_log [makeFile $caps_log blocks6.log]
} -result {}

test check_log-2 {an error line fails} -body {
    cresmo::check_log [makeFile "No. of Data Rows : 1\nError: no such vector inoise_spectrum\n" blocks7.log]
} -returnCodes error -result {blocks7.log: Error: no such vector inoise_spectrum}

test check_log-3 {a timestep failure fails} -body {
    cresmo::check_log [makeFile "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n" blocks8.log]
} -returnCodes error -match glob -result {blocks8.log: doAnalyses: TRAN:  Timestep too small*}

# noise power from a density table

proc flat_noise {low high density} {
    set table [dict create frequency {} inoise_spectrum {}]
    foreach frequency [list $low 1e3 1e4 1e5 $high] {
        dict lappend table frequency $frequency
        dict lappend table inoise_spectrum $density
    }
    return $table
}

test noise_power-1 {a flat density over a wider table} -body {
    format %.6g [cresmo::noise_power [flat_noise 500 210e3 1e-8] 600 200e3]
} -result 1.994e-11

test noise_power-2 {power falling linearly to zero at the band edge} -body {
    # density^2 = 1e-16 (1 - f/200k): the integral is 1e-16 (f1 - f0)/2 with f0 = 0
    set table [dict create frequency {0 50e3 100e3 200e3 300e3} inoise_spectrum {}]
    foreach frequency [dict get $table frequency] {
        dict lappend table inoise_spectrum [expr {sqrt(max(0.0, 1e-16 * (1 - $frequency / 200e3)))}]
    }
    format %.6g [cresmo::noise_power $table 0 200e3]
} -result 1e-11

test noise_power-3 {a table short of the band fails} -body {
    cresmo::noise_power [flat_noise 600 198.7e3 1e-8] 600 200e3
} -returnCodes error -result {noise table spans 600 to 198.7e3 Hz, not 600 to 200e3}

test noise_power-4 {frequencies out of order fail} -body {
    set table [dict create frequency {600 1e4 1e3 3e5} inoise_spectrum {1e-8 1e-8 1e-8 1e-8}]
    cresmo::noise_power $table 600 200e3
} -returnCodes error -result {noise table frequencies do not ascend at 1e3}

test noise_power-5 {a table without the spectrum fails} -body {
    cresmo::noise_power [dict create frequency {600 3e5} onoise_spectrum {1 1}] 600 200e3
} -returnCodes error -result {noise table has no column inoise_spectrum}

test noise_power-6 {a noise table read from a file} -body {
    set path [makeFile "frequency inoise_spectrum\n500 2e-8\n1e5 2e-8\n3e5 2e-8\n" noise1.txt]
    format %.6g [cresmo::noise_power [cresmo::read_columns $path] 600 200e3]
} -result 7.976e-11

test noise_power-7 {a garbled noise table fails} -body {
    set path [makeFile "frequency inoise_spectrum\n500 2e-8\n1e5\n3e5 2e-8\n" noise2.txt]
    cresmo::noise_power [cresmo::read_columns $path] 600 200e3
} -returnCodes error -match glob -result {line 3 of * has 1 fields, not 2}

# adder gains from the rows at the latch instants

# q on the rows of the adder deck for given gains, with an offset that drifts by drift a clock
proc adder_table {gain_u gain_x1 gain_x2 offset {drift 0}} {
    set table [dict create time {} q {}]
    set rows [list 29.9e-9 0 \
        54.9e-9 [expr {0.4 * $gain_u}] 79.9e-9 [expr {-0.4 * $gain_u}] 104.9e-9 [expr {0.4 * $gain_u}] \
        129.9e-9 [expr {-0.2 * $gain_x1}] 154.9e-9 [expr {0.2 * $gain_x1}] 179.9e-9 [expr {-0.2 * $gain_x1}] \
        204.9e-9 [expr {0.05 * $gain_x2}] 229.9e-9 [expr {-0.05 * $gain_x2}] 254.9e-9 [expr {0.05 * $gain_x2}]]
    set clock 0
    foreach {time q} $rows {
        dict lappend table time $time
        dict lappend table q [expr {$q + $offset + $drift * $clock}]
        incr clock
    }
    return $table
}

proc gains {table} {
    set result {}
    dict for {name value} [cresmo::adder_gains $table $cresmo::adder_steps] {
        lappend result $name [format %.5f $value]
    }
    return $result
}

test adder_gains-1 {unequal gains come back by name, the offset drops out} -body {
    gains [adder_table 0.1025 0.4099 0.4094 0.003]
} -result {adder_gain_u 0.10250 adder_gain_x1 0.40990 adder_gain_x2 0.40940}

test adder_gains-2 {an offset drifting by 0.1 mV a clock drops out} -body {
    gains [adder_table 0.1025 0.4099 0.4094 0.003 1e-4]
} -result {adder_gain_u 0.10250 adder_gain_x1 0.40990 adder_gain_x2 0.40940}

test adder_gains-3 {a step of the wrong sign reads negative} -body {
    gains [adder_table 0.1025 -0.4099 0.4094 0]
} -result {adder_gain_u 0.10250 adder_gain_x1 -0.40990 adder_gain_x2 0.40940}

test adder_gains-4 {a table that ends early fails} -body {
    set table [adder_table 0.1 0.4 0.4 0]
    dict set table time [lrange [dict get $table time] 0 end-1]
    dict set table q [lrange [dict get $table q] 0 end-1]
    gains $table
} -returnCodes error -result {254.9e-9 lies outside 29.9e-9 .. 229.9e-9}

test adder_gains-5 {a table without q fails} -body {
    gains [dict create time {0 1} common {0.9 0.9}]
} -returnCodes error -result {adder table has no column q}

test adder_gains-6 {an adder table read from a file} -body {
    set text "time q common\n"
    set table [adder_table 0.1025 0.4099 0.4094 0.001]
    foreach time [dict get $table time] q [dict get $table q] {
        append text "$time $q 0.9\n"
    }
    gains [cresmo::read_columns [makeFile $text adder1.txt]]
} -result {adder_gain_u 0.10250 adder_gain_x1 0.40990 adder_gain_x2 0.40940}

# first integrator step

# cal low from 20.2 ns, phi1 from 20.5 to 32.4 ns, phi2 from 33.3 to 45 ns and phi2d from 33.4 ns,
# with one earlier phi2 under cal; x1 settles with tau from phi2d toward final, and the caps hold
# -held until phi1d
proc int1_table {final tau held {input 0.4} {vdd 1.8}} {
    set table [dict create]
    for {set step 0} {$step <= 4700} {incr step} {
        set t [expr {$step * 1e-11}]
        set ns [expr {$step / 100.0}]
        dict lappend table time $t
        dict lappend table reset [expr {$ns < 20.2 ? $vdd : 0}]
        dict lappend table phase1 [expr {($ns >= 20.5 && $ns < 32.4) || $ns < 7.4 ? $vdd : 0}]
        dict lappend table phase2 [expr {($ns >= 33.3 && $ns < 45.0) || ($ns >= 8.3 && $ns < 20.0) ? $vdd : 0}]
        dict lappend table phase2d [expr {($ns >= 33.4 && $ns < 45.0) || ($ns >= 8.4 && $ns < 20.0) ? $vdd : 0}]
        dict lappend table input $input
        dict lappend table sampled [expr {$ns < 33.0 ? -$held : 0}]
        dict lappend table x1 [expr {$ns < 33.4 ? 0 : $final * (1 - exp(-($ns - 33.4) / $tau))}]
    }
    return $table
}

proc int1 {table {level -0.5}} {
    set result {}
    dict for {name value} [cresmo::int1_step $table 1.8 $level] {
        lappend result $name [format %.4f $value]
    }
    return $result
}

test int1_step-1 {a step 0.5 % short, settling with 1 ns, holding 0.1 % short} -body {
    int1 [int1_table 0.398 1.0 0.3996]
} -result {int1_step_error -0.0050 int1_tracking_error -0.0010}

# with 1.5 ns, x1 still lacks 4.4e-4 of 0.401 V where phi2 falls, so the step reads 0.2 % long
test int1_step-2 {a long step, a slower tail and an input held long} -body {
    int1 [int1_table 0.401 1.5 0.4008]
} -result {int1_step_error 0.0021 int1_tracking_error 0.0020}

test int1_step-3 {a negative step at -0.5 fs against level +1/2} -body {
    int1 [int1_table -0.398 1.0 -0.3996 -0.4] 0.5
} -result {int1_step_error -0.0050 int1_tracking_error -0.0010}

test int1_step-4 {an input that makes no full-scale step fails} -body {
    int1 [int1_table 0.2 1.0 0.2 0.0]
} -returnCodes error -result {input 0.0 FS against dac level -0.5 is not a full-scale step}

test int1_step-5 {a table with cal held throughout fails} -body {
    set table [int1_table 0.398 1.0 0.3996]
    dict set table reset [lrepeat [llength [dict get $table time]] 1.8]
    int1 $table
} -returnCodes error -result {int1 table holds 0 integrating phi2 windows, not 1}

test int1_step-6 {a table without x1 fails} -body {
    set table [int1_table 0.398 1.0 0.3996]
    dict unset table x1
    int1 $table
} -returnCodes error -result {int1 table has no column x1}

# deck templates

test write_deck-1 {a placeholder left in a deck fails} -setup {
    set root [makeDirectory blocks_root]
    file mkdir [file join $root benches model]
    set channel [open [file join $root benches model probe.sp] w]
    puts $channel "probe\n.include @HEADER@\nwrdata @TABLE@ x1\n.end"
    close $channel
} -body {
    cresmo::write_deck $root [makeDirectory blocks_out] probe [list @HEADER@ /tmp/header.spice]
} -cleanup {
    removeDirectory blocks_root
    removeDirectory blocks_out
} -returnCodes error -result {deck probe keeps @TABLE@}

test run_deck-1 {a run that cannot start ngspice fails} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [temporaryDirectory]
    set dir [makeDirectory blocks_nopath]
    set deck [makeFile "probe\n.end" probe.sp $dir]
} -body {
    cresmo::run_deck $dir $deck
} -cleanup {
    set ::env(PATH) $saved_path
    removeDirectory blocks_nopath
} -returnCodes error -match glob -result {probe.sp: ngspice failed: couldn't execute "ngspice"*}

test block_parameters-1 {a supply that is no number stops before any run} -body {
    cresmo::block_parameters [makeDirectory blocks_run] [pwd] /tmp/header.spice /tmp/cells.spice 1.8V
} -cleanup {
    removeDirectory blocks_run
} -returnCodes error -result {supply '1.8V' is not a positive number}

test block_parameters-2 {a missing netlist stops before any run} -body {
    cresmo::block_parameters [makeDirectory blocks_run] [pwd] [makeFile "* header" header.spice] \
        [file join [temporaryDirectory] absent.spice] 1.8
} -cleanup {
    removeDirectory blocks_run
} -returnCodes error -match glob -result {cannot read */absent.spice}

cleanupTests
