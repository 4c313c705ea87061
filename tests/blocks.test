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

test noise_power-8 {an output spectrum by its column name} -body {
    set table [dict create frequency {1e5 1e6 1e7} onoise_spectrum {1e-8 1e-8 1e-8}]
    format %.6g [cresmo::noise_power $table 2e5 1e7 onoise_spectrum]
} -result 9.8e-10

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

proc window {table} {
    set windows [cresmo::int1_windows $table 1.8]
    set result [list [llength $windows]]
    dict for {name value} [lindex $windows end] {
        if {$value ne ""} {
            set value [format %.4f $value]
        }
        lappend result $name $value
    }
    return $result
}

# 0.2 % of the step is left 6.2101 ns after x1 starts (tau ln 497.7), and phi2d crosses 5 ps earlier
test int1_windows-1 {a step 0.5 % short, settling with 1 ns, holding 0.1 % short} -body {
    window [int1_table 0.398 1.0 0.3996]
} -result {1 input 0.5000 step 0.3980 start 0.0000 settle_ns 6.2150 tracking -0.0010}

# with 1.5 ns, x1 still lacks 4.4e-4 of 0.401 V where phi2 falls
test int1_windows-2 {a long step, a slower tail and an input held long} -body {
    window [int1_table 0.401 1.5 0.4008]
} -result {1 input 0.5000 step 0.4008 start 0.0000 settle_ns 9.0288 tracking 0.0020}

test int1_windows-3 {a negative step at -0.5 fs} -body {
    window [int1_table -0.398 1.0 -0.3996 -0.4]
} -result {1 input -0.5000 step -0.3980 start 0.0000 settle_ns 6.2150 tracking -0.0010}

test int1_windows-4 {a table with cal held throughout has no window} -body {
    set table [int1_table 0.398 1.0 0.3996]
    dict set table reset [lrepeat [llength [dict get $table time]] 1.8]
    cresmo::int1_windows $table 1.8
} -result {}

test int1_windows-5 {a table without x1 fails} -body {
    set table [int1_table 0.398 1.0 0.3996]
    dict unset table x1
    cresmo::int1_windows $table 1.8
} -returnCodes error -result {int1 table has no column x1}

# windows of the plan for a whole-charge error, a leak error, an input slope and an offset, from
# the model's step
set gains {ratio 0.5 gain_db 60 swing_gain_db 54 units {1e-12 1e-12 1e-12 1e-12}}
proc plan_windows {charge leak slope offset {plan {}}} {
    if {$plan eq ""} {
        set plan $cresmo::int1_plan
    }
    set windows {}
    set x1 0.0
    foreach entry $plan {
        lassign $entry level dac use
        set ideal [cresmo::model_step $x1 [expr {($level - $dac) * 0.8}] 0.5 60 54]
        set step [expr {$ideal * (1 + $charge) + $leak * $x1 + 0.5 * 0.8 * $slope * $level * $level + $offset}]
        lappend windows [dict create input $level step $step start $x1 settle_ns 7.0 tracking -0.001]
        set x1 [expr {$x1 + $step}]
    }
    return $windows
}

proc levels {windows {plan {}}} {
    global gains
    if {$plan eq ""} {
        set plan $cresmo::int1_plan
    }
    set result {}
    dict for {name value} [cresmo::int1_levels $windows $plan $gains] {
        if {![string match *slope $name] && ![string match *leak* $name]} {
            lappend result $name [format %.6f $value]
        }
    }
    return [lsort -stride 2 $result]
}

test model_step-1 {finite gain from rest (0.4 V / 1.0015) and the droop at swing} -body {
    list [format %.6f [cresmo::model_step 0 0.8 0.5 60 54]] [format %.6f [cresmo::model_step 0.4 0 0.5 60 54]]
} -result {0.399401 -0.000399}

test drawn_level-1 {a level of equal units, and unit 0 of level -1/2 1 % large: -1.99/4.01} -body {
    list [cresmo::drawn_level 0.5 {1 1 1 1}] [format %.6f [cresmo::drawn_level -0.5 {1.01 1 1 1}]]
} -result {0.5 -0.496259}

test drawn_level-2 {a level between the dac levels fails} -body {
    cresmo::drawn_level 0.25 {1 1 1 1}
} -returnCodes error -result {dac level 0.25 is not one of -1, -1/2, 0, 1/2, 1}

proc step_split {windows} {
    global gains
    set values [cresmo::int1_levels $windows $cresmo::int1_plan $gains]
    lmap name {int1_step_error int1_leak_error int1_input_slope int1_offset_v} {
        format %.6f [dict get $values $name]
    }
}

test int1_levels-1 {whole-charge error, leak error, input slope and offset come back} -body {
    step_split [plan_windows -0.003 0.0005 0.0012 2e-5]
} -result {-0.003000 0.000500 0.001200 0.000020}

test int1_levels-2 {the other signs} -body {
    step_split [plan_windows 0.001 -0.0008 -0.002 -3e-5]
} -result {0.001000 -0.000800 -0.002000 -0.000030}

test int1_levels-3 {step errors by level against the model's step, the offset taken out} -body {
    levels [plan_windows -0.002 0 0 1e-4]
} -result {int1_offset_v 0.000100 int1_settle_ns 7.000000 int1_step_error -0.002000 int1_step_error_m0p25 -0.002000 int1_step_error_m0p50 -0.002000 int1_step_error_p0p25 -0.002000 int1_step_error_p0p50 -0.002000 int1_tracking_error -0.001000}

test int1_levels-4 {a window missing fails} -body {
    cresmo::int1_levels [lrange [plan_windows 0 0 0 0] 0 end-1] $cresmo::int1_plan $gains
} -returnCodes error -result {int1 table holds 7 integrating phi2 windows, not 8}

test int1_levels-5 {an input off the plan fails} -body {
    set windows [plan_windows 0 0 0 0]
    lset windows 2 [dict replace [lindex $windows 2] input 0.45]
    cresmo::int1_levels $windows $cresmo::int1_plan $gains
} -returnCodes error -result {int1 window 2 has an input of 0.4500 FS, not 0.5}

test int1_levels-6 {a plan without a zero step fails} -body {
    set plan [lrange $cresmo::int1_plan 1 end]
    cresmo::int1_levels [plan_windows 0 0 0 0 $plan] $plan $gains
} -returnCodes error -result {int1 plan has no zero step}

test least_squares-1 {a known solution, and a singular set} -body {
    set rows {{1 0 0 2} {0 1 0 -3} {0 0 1 0.5} {1 1 1 -0.5}}
    list [lmap value [cresmo::least_squares $rows] {format %.6f $value}] [cresmo::least_squares {{1 1 0 1} {2 2 0 2} {1 1 0 1}}]
} -result {{2.000000 -3.000000 0.500000} {}}

test int1_sources-1 {the input and decisions of each clock of the plan} -body {
    set map [cresmo::int1_sources {{0 0 zero} {0.5 -0.5 step} {0.5 0.5 prepare}} 100e-9]
    list [dict get $map @INP@] [dict get $map @D0@] [dict get $map @D1@] [dict get $map @D2@] [dict get $map @D3@]
} -result {{pwl(0 0 20e-9 0.9 1.17e-07 0.9 1.171e-7 1.1)} {pwl(0 0 20e-9 {vdd})} {pwl(0 0 20e-9 {vdd} 1.29e-07 {vdd} 1.291e-7 0 1.54e-07 0 1.541e-7 {vdd})} {pwl(0 0 20e-9 0 1.54e-07 0 1.541e-7 {vdd})} {pwl(0 0 20e-9 0)}}

# netlist pieces

set integrator {.subckt integ inp inn outp outn vdd vss
* units
xcs0 topp inp sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xci0 sump outp sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xci1 sump outp sky130_fd_pr__cap_mim_m3_1
+ W=15.5 L=15.5 MF=1 m=1
xsw topp vdd sump vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6
.ends
.subckt other a b
.ends
}

test mim_units-1 {units between a pair of nodes, renamed and re-noded} -body {
    cresmo::mim_units [makeFile $integrator integ.spice] integ {sump outp top cip} int
} -result {xint_ci0 top cip sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xint_ci1 top cip sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1}

test mim_units-2 {a pair without units fails} -body {
    cresmo::mim_units [makeFile $integrator integ.spice] integ {outp sump top cip} int
} -returnCodes error -result {subckt integ has no MIM unit from outp to sump}

test mim_units-3 {a missing subckt fails} -body {
    cresmo::mim_units [makeFile $integrator integ.spice] integrator1 {sump outp top cip} int
} -returnCodes error -match glob -result {*integ.spice holds no complete subckt integrator1}

test probe_subckt-1 {inner nodes become the first ports} -body {
    lindex [split [cresmo::probe_subckt [makeFile $integrator integ.spice] integ probe {sump topp}] \n] 0
} -result {.subckt probe sump topp inp inn outp outn vdd vss}

test probe_subckt-2 {a node the body does not hold fails} -body {
    cresmo::probe_subckt [makeFile $integrator integ.spice] integ probe {sumq}
} -returnCodes error -result {subckt integ has no node sumq}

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
