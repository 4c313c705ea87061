lappend auto_path [file join [pwd] lib]
package require cresmo

proc fail {message} {
    puts stderr "mod: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# clocks of 25 ns: reset, calibration, start-up, conversion and spare
set period 25e-9
set reset_clocks 5
set cal_clocks 42
set startup_clocks 32
set window_clocks 256
set spare_clocks 6
set total_clocks [expr {$reset_clocks + $cal_clocks + $startup_clocks + $window_clocks + $spare_clocks}]

# input in units of full scale, named as its figure
set inputs {m0p50 -0.5 0p00 0.0 0p35 0.35 0p50 0.5}
# CRESMO_MOD_JOBS caps the parallel runs on a shared machine
set jobs 4
if {[info exists env(CRESMO_MOD_JOBS)]} {
    set jobs $env(CRESMO_MOD_JOBS)
}

# decks
set channel [open [file join $root benches mod.sp] r]
set template [read $channel]
close $channel
set release [expr {($reset_clocks * 25 + 10) * 1e-9}]
foreach {name level} $inputs {
    set deck [string map [list \
        @LEVEL@ $level \
        @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ROOT@ $root \
        @INP@ [expr {0.9 + 0.4 * $level}] \
        @INN@ [expr {0.9 - 0.4 * $level}] \
        @RELEASE@ $release \
        @RELEASE_END@ [expr {$release + 1e-10}] \
        @HALF@ [expr {$vdd / 2.0}] \
        @VDD@ $vdd \
        @STOP@ [expr {$total_clocks * $period}] \
        @MAX_STEP@ 0.5n \
        @TABLE@ mod_$name.txt] $template]
    set channel [open [file join $dir mod_$name.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# runs, one ngspice thread each. The runs at ss_cold were the slowest of the four corners in the check and
# set its wall time, so the runs of the other corners give way to them; no figure depends on the priority.
set niceness 5
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "ss_cold"} {
    set niceness 0
}

proc start {name} {
    global dir running niceness
    set pipe [open |[list nice -n $niceness ngspice -b -o [file join $dir mod_$name.log] [file join $dir mod_$name.sp] 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list drain $name $pipe]
    incr running
}

proc drain {name pipe} {
    global running status
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        set status($name) $message
    } else {
        set status($name) ok
    }
    incr running -1
}

cd $dir
set running 0
set queue [dict keys $inputs]
while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}
cd $root

set failed {}
foreach name [dict keys $inputs] {
    if {$status($name) ne "ok"} {
        lappend failed "$name: $status($name)"
        continue
    }
    if {[catch {cresmo::check_log [file join $dir mod_$name.log]} message]} {
        lappend failed "$name: $message"
    }
}
if {[llength $failed] > 0} {
    fail "simulation failed:\n[join $failed \n]"
}

# sinc2 mean after calibration and start-up, power over the same window
set half [expr {$vdd / 2.0}]
set vcm 0.9
set errors {}
set powers {}
set cm_cal {}
set cm_conversion {}
set cm_mean {}
set cal_mean_clocks 8
foreach {name level} $inputs {
    if {[catch {cresmo::read_columns [file join $dir mod_$name.txt]} table]} {
        fail $table
    }
    if {[catch {cresmo::conversion_start [dict get $table calibrate] $half $startup_clocks} clocks]} {
        fail "$name: $clocks"
    }
    lassign $clocks cal_end start

    # comparator input common mode against vcm: its mean over the last clocks of calibration,
    # and its worst and mean over conversion, where it moves from clock to clock
    set common [dict get $table adder_cm]
    set trials [lrange $common [expr {$cal_end - $cal_mean_clocks + 1}] $cal_end]
    lappend cm_cal [expr {1e3 * ([tcl::mathop::+ {*}$trials] / [llength $trials] - $vcm)}]
    set converting [lrange $common $start [expr {$start + $window_clocks - 1}]]
    foreach value $converting {
        lappend cm_conversion [expr {1e3 * ($value - $vcm)}]
    }
    lappend cm_mean [expr {1e3 * ([tcl::mathop::+ {*}$converting] / [llength $converting] - $vcm)}]

    set mean [cresmo::sinc2_mean [cresmo::dac_levels $table $half] $start $window_clocks]
    cresmo::figure mean_$name $mean
    set means($name) $mean
    set last [expr {$start + $window_clocks - 1}]
    set window_x1($name) [lrange [dict get $table x1] $start $last]
    set window_q($name) [lrange [dict get $table adder_dm] $start $last]
    lappend errors [expr {100.0 * abs($mean - $level)}]

    if {[catch {cresmo::window_power $table $start $window_clocks \
                    {energy_vdd energy_vrefp energy_vrefn energy_vcm}} power]} {
        fail "$name: $power"
    }
    lappend powers [expr {$power * 1e3}]
}

# the model at the same dc inputs, window and start-up, its blocks run at this corner
set model_clocks [expr {$startup_clocks + $window_clocks}]
set seed [cresmo::model_seed]
if {[catch {
    lassign [cresmo::prepare_model $dir $root] image parameters_path
    foreach {name level} $inputs {
        set model($name) [cresmo::run_model $image $parameters_path [file join $dir model_$name.txt] \
            [dict create clocks $model_clocks seed $seed dc $level]]
    }
} message]} {
    fail $message
}
set model_errors {}
foreach {name level} $inputs {
    set mean [cresmo::sinc2_mean [dict get $model($name) level] $startup_clocks $window_clocks]
    cresmo::figure model_mean_$name $mean
    lappend model_errors [expr {100.0 * abs($mean - $means($name))}]
}

# rms of x1 and of the adder output over the window at +0.35 FS, model against transistors; the
# model's rms is taken over eight noise seeds, because one 256-clock window alone spreads by about 9 %
set model_x1 [lrange [dict get $model(0p35) x1] $startup_clocks end]
set model_q [lrange [dict get $model(0p35) q] $startup_clocks end]
if {[catch {
    for {set draw 1} {$draw < 8} {incr draw} {
        set table [cresmo::run_model $image $parameters_path [file join $dir model_0p35_$draw.txt] \
            [dict create clocks $model_clocks seed [expr {$seed + 1000 * $draw}] dc 0.35]]
        lappend model_x1 {*}[lrange [dict get $table x1] $startup_clocks end]
        lappend model_q {*}[lrange [dict get $table q] $startup_clocks end]
    }
} message]} {
    fail $message
}
set x1_error [expr {100.0 * ([cresmo::rms $model_x1] / [cresmo::rms $window_x1(0p35)] - 1)}]
set q_error [expr {100.0 * ([cresmo::rms $model_q] / [cresmo::rms $window_q(0p35)] - 1)}]
cresmo::figure x1_rms_mv [expr {1e3 * [cresmo::rms $window_x1(0p35)]}]
cresmo::figure q_rms_mv [expr {1e3 * [cresmo::rms $window_q(0p35)]}]

cresmo::figure dc_error_pct [cresmo::worst $errors]
cresmo::figure model_error_pct [cresmo::worst $model_errors]
cresmo::figure model_x1_rms_error_pct $x1_error
cresmo::figure model_q_rms_error_pct $q_error
cresmo::figure power_mw [cresmo::worst $powers]
cresmo::figure adder_cm_mv [cresmo::worst $cm_conversion]
cresmo::figure adder_cm_mean_mv [cresmo::worst $cm_mean]
cresmo::figure adder_cm_cal_mv [cresmo::worst $cm_cal]
