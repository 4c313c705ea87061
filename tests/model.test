package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

set root [file dirname [file dirname [file normalize [info script]]]]

# blocks as designed: units of 1 pF, k1 = k2 = 1/2, adder 1:4:4 at 0.1, no step or tracking error
set ideal {
    cdac0 1e-12 cdac1 1e-12 cdac2 1e-12 cdac3 1e-12 ci1 8e-12 cs2 0.25e-12 ci2 0.5e-12
    adder_gain_u 0.1 adder_gain_x1 0.4 adder_gain_x2 0.4 adder_c_total 1.35e-12
    int1_step_error 0 int1_tracking_error 0
    ota1_gain_db 80 ota1_gain_swing_db 70 ota2_gain_db 80 ota2_gain_swing_db 70 ota1_noise_v2 1e-10
    tap_inner 0.025 tap_outer 0.075
}

proc model_case {name blocks options} {
    global root
    set dir [file join [temporaryDirectory] $name]
    file mkdir $dir
    set path [file join $dir parameters.txt]
    cresmo::write_parameters $path [cresmo::model_parameters $blocks 27]
    set image [cresmo::build_model $root $dir]
    return [cresmo::run_model $image $path [file join $dir stream.txt] $options]
}

# rms

test rms-1 {known answer} -body {
    format %.6f [cresmo::rms {3 -4}]
} -result 3.535534

test rms-2 {no values fails} -body {
    cresmo::rms {}
} -returnCodes error -result {no values for an rms}

# seed

test seed-1 {sample seed, or 1 without one} -body {
    set saved [array get ::env SIGNOFF_SEED]
    set ::env(SIGNOFF_SEED) 7
    set sampled [cresmo::model_seed]
    unset ::env(SIGNOFF_SEED)
    set nominal [cresmo::model_seed]
    array set ::env $saved
    list $sampled $nominal
} -result {7 1}

# parameter file

test parameters-1 {temperature in kelvin and the offset bound} -body {
    set parameters [cresmo::model_parameters {ci1 8e-12} -40]
    list [dict get $parameters kelvin] [expr {[dict get $parameters offset_bound] * 1e3}] [dict get $parameters ci1]
} -result {233.14999999999998 2.0 8e-12}

test parameters-2 {garbled temperature fails} -body {
    cresmo::model_parameters {ci1 8e-12} hot
} -returnCodes error -result {temperature 'hot' is not a number}

test parameters-3 {value that is not a number fails} -body {
    cresmo::write_parameters [file join [temporaryDirectory] bad.txt] {ci1 8p}
} -returnCodes error -result {model parameter 'ci1' = '8p' is not a name and a number}

# the model itself

test model-1 {dc input comes out as its sinc2 mean, either sign} -body {
    set means {}
    foreach level {0.35 -0.35} {
        set table [model_case dc[string map {- m . p} $level] $ideal [dict create clocks 288 seed 1 dc $level]]
        lappend means [format %.3f [cresmo::sinc2_mean [dict get $table level] 32 256]]
    }
    set means
} -result {0.350 -0.350}

test model-2 {x1 steps by k1 times the input less the level} -body {
    set table [model_case step $ideal [dict create clocks 2 seed 1 dc 0.5]]
    set x1 [lindex [dict get $table x1] 1]
    set level [lindex [dict get $table level] 0]
    # x1 = (u - v) / 2 in volts at 0.8 V full scale, within the noise of one clock
    expr {abs($x1 - 0.5 * 0.8 * (0.5 - $level)) < 2e-4}
} -result 1

test model-3 {one dac unit a fifth small moves the output code's mean} -body {
    set blocks [dict replace $ideal cdac3 0.8e-12 ota1_noise_v2 0]
    set table [model_case dac $blocks [dict create clocks 288 seed 1 dc 0.35]]
    # the loop balances the drawn units, so the code, which counts them as equal, reads off
    set mean [cresmo::sinc2_mean [dict get $table level] 32 256]
    set off_grid 0
    foreach level [dict get $table level] {
        if {abs(2.0 * $level - round(2.0 * $level)) > 1e-9} {
            incr off_grid
        }
    }
    list [expr {abs($mean - 0.35) > 0.005}] $off_grid
} -result {1 0}

test model-4 {missing parameter fails} -body {
    model_case missing [dict remove $ideal ci2] [dict create clocks 8 seed 1 dc 0]
} -returnCodes error -match glob -result {*parameter ci2 is missing*}

test model-5 {garbled parameter file fails} -body {
    set dir [file join [temporaryDirectory] garbled]
    file mkdir $dir
    set path [file join $dir parameters.txt]
    set channel [open $path w]
    puts $channel "ci1 8e-12\nci2 half a pF"
    close $channel
    cresmo::run_model [cresmo::build_model $root $dir] $path [file join $dir stream.txt] \
        [dict create clocks 8 seed 1 dc 0]
} -returnCodes error -match glob -result {model run failed*}

foreach name {dc0p35 dcm0p35 step dac missing garbled bad.txt} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
