namespace eval cresmo {
    variable block_keys {
        ota1_gain_db ota1_gain_swing_db ota2_gain_db ota2_gain_swing_db ota1_noise_v2
        int1_noise_band_v2 int1_noise_fold_v2
        int1_step_error int1_offset_v int1_settle_ns int1_tracking_error
        int1_step_error_m0p50 int1_step_error_m0p25 int1_step_error_p0p25 int1_step_error_p0p50
        int1_leak_error int1_input_slope
        cdac0 cdac1 cdac2 cdac3 ci1 cs2 ci2
        adder_gain_u adder_gain_x1 adder_gain_x2 adder_c_total
        tap_inner tap_outer
    }

    # clocks from the end of the supply ramp to the release of cal in the int1 deck: ten bring the
    # step error within 0.05 % of its value after sixteen at the four corners (doc/notes/blocks.md)
    variable int1_startup_clocks 10

    # adder deck: input, differential step (V) at the first and last of its three sample times,
    # and those times; the middle sample takes the opposite step. These follow benches/model/adder.sp.
    variable adder_steps {
        u  0.4   54.9e-9  79.9e-9  104.9e-9
        x1 -0.2  129.9e-9 154.9e-9 179.9e-9
        x2 0.05  204.9e-9 229.9e-9 254.9e-9
    }

    # integrating clocks of the int1 deck after cal falls, as {input level, dac level, use}: a step
    # is taken only where the dac level equals that of the clock before, so that the units start
    # from the references of their own level, as in the loop; the zero step gives the offset
    variable int1_plan {
        {0 0 zero} {-0.5 -0.5 prepare} {0.5 -0.5 step} {0.5 0.5 prepare}
        {-0.5 0.5 step} {-0.25 0.5 step} {-0.5 -0.5 prepare} {0.25 -0.5 step}
    }

    # the split of the noise across the dac units: in-band below, folded above
    variable noise_band {600 200e3 2e10}

    # CPU seconds of each deck of the last block_parameters, where /proc gives them
    variable deck_seconds {}
}

proc cresmo::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# lines "name = number" of an ngspice log; every name must appear exactly once
proc cresmo::log_values {path names} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path gives $name twice"
        }
        if {![finite $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path has no value for $name"
        }
    }
    return $values
}

# error lines of an ngspice log: those the mod bench looks for, and deck lines that ngspice dropped
proc cresmo::check_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|cannot open|Unable to open|failed to| failed!|no such command|is not a valid .* line|^Undefined parameter|^Too (few|many) parameters} $line]} {
            lappend failed [string trim $line]
        }
    }
    if {[llength $failed] > 0} {
        error "[file tail $path]: [join $failed {; }]"
    }
}

# power of a noise density (V/sqrt(Hz)) integrated from low to high, trapezoidal in V^2/Hz
proc cresmo::noise_power {table low high {column inoise_spectrum}} {
    foreach name [list frequency $column] {
        if {![dict exists $table $name]} {
            error "noise table has no column $name"
        }
    }
    set frequencies [dict get $table frequency]
    set power {}
    foreach density [dict get $table $column] {
        lappend power [expr {$density * $density}]
    }
    check_pairs $frequencies $power
    set previous {}
    foreach frequency $frequencies {
        if {$previous ne "" && $frequency <= $previous} {
            error "noise table frequencies do not ascend at $frequency"
        }
        set previous $frequency
    }
    if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
        error "noise table spans [lindex $frequencies 0] to [lindex $frequencies end] Hz, not $low to $high"
    }

    set points [list $low [interp $low $frequencies $power]]
    foreach frequency $frequencies value $power {
        if {$frequency > $low && $frequency < $high} {
            lappend points $frequency $value
        }
    }
    lappend points $high [interp $high $frequencies $power]
    set total 0.0
    foreach {f0 p0} [lrange $points 0 end-2] {f1 p1} [lrange $points 2 end] {
        set total [expr {$total + ($f1 - $f0) * ($p0 + $p1) / 2.0}]
    }
    return $total
}

# adder gains from rows of q = qp - qn at the sample times of steps (input delta t1 t2 t3), where
# the input steps by delta, -delta and delta: a constant or linear drift of q drops out
proc cresmo::adder_gains {table steps} {
    foreach name {time q} {
        if {![dict exists $table $name]} {
            error "adder table has no column $name"
        }
    }
    set times [dict get $table time]
    set q [dict get $table q]
    set gains [dict create]
    foreach {input delta first middle last} $steps {
        set sum [expr {[sample_at $times $q $first] - 2.0 * [sample_at $times $q $middle] + [sample_at $times $q $last]}]
        dict set gains adder_gain_$input [expr {$sum / (4.0 * $delta)}]
    }
    return $gains
}

# every integrating phi2 of the int1 deck (cal low), in time order: its input in FS at the fall of
# phi1, the step of x1 from phi2 rising to phi2 starting to fall, x1 where phi2 rises, settling (ns)
# of the step to band from phi2d, and the input tracking error of the charge on unit 0
proc cresmo::int1_windows {table vdd {full_scale 0.8} {band 0.002}} {
    foreach name {time x1 sampled input phase1 phase2 phase2d reset} {
        if {![dict exists $table $name]} {
            error "int1 table has no column $name"
        }
    }
    foreach name {time x1 sampled input phase1 phase2 phase2d reset} {
        set $name [dict get $table $name]
    }
    set half [expr {$vdd / 2.0}]

    set windows {}
    set t [lindex $time 0]
    while {![catch {crossing $time $phase2 $half rise $t} rise]} {
        if {[catch {crossing $time $phase2 $half fall $rise} fall]} {
            break
        }
        set t $fall
        if {[sample_at $time $reset [expr {($rise + $fall) / 2}]] > $half} {
            continue
        }
        set sampled_at [crossing $time $phase1 $half fall [expr {$rise - 2e-9}]]
        if {$sampled_at > $rise} {
            error "phi1 does not fall before phi2 rises at $rise"
        }
        # phi2d rises with phi2 and, under mismatch, can lead it by a few picoseconds, so its edge is
        # looked for from the end of phi1
        set dac_edge [crossing $time $phase2d $half rise $sampled_at]
        set hold [crossing $time $phase2 [expr {0.9 * $vdd}] fall $rise]
        if {$dac_edge >= $hold} {
            error "phi2d does not rise inside the phi2 that starts at $rise"
        }

        set differential [sample_at $time $input $sampled_at]
        set start [sample_at $time $x1 $rise]
        set final [sample_at $time $x1 $hold]
        set step [expr {$final - $start}]
        set settle {}
        set window_step [expr {$final - [sample_at $time $x1 $dac_edge]}]
        if {abs($window_step) > 1e-3} {
            set window_band [expr {$band * abs($step / $window_step)}]
            set settle [expr {1e9 * [settle_time $time $x1 $dac_edge $hold $window_band]}]
        }
        # the caps hold -input: a shortfall in what they hold is a negative error
        set held [expr {-[sample_at $time $sampled $sampled_at]}]
        set tracking {}
        if {abs($differential) > 1e-3} {
            set tracking [expr {$held / $differential - 1.0}]
        }
        lappend windows [dict create input [expr {$differential / $full_scale}] step $step start $start \
            settle_ns $settle tracking $tracking]
    }
    return $windows
}

# step of the model's first integrator from x1 = start, as cresmo_model.sv integrates
proc cresmo::model_step {start drive ratio gain_db swing_gain_db {swing 0.4}} {
    set at_rest [expr {10.0 ** (-$gain_db / 20.0)}]
    set at_swing [expr {10.0 ** (-$swing_gain_db / 20.0)}]
    set inverse [expr {$at_rest + ($at_swing - $at_rest) * ($start / $swing) ** 2}]
    return [expr {-$start * $ratio * $inverse + $ratio * $drive / (1.0 + (1.0 + $ratio) * $inverse)}]
}

# least-squares coefficients a, b, c of y = a x0 + b x1 + c x2 over rows {x0 x1 x2 y}, or empty when singular
proc cresmo::least_squares {rows} {
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows {
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    for {set i 0} {$i < 3} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} {
            if {abs($normal($k,$i)) > abs($normal($pivot,$i))} {
                set pivot $k
            }
        }
        if {abs($normal($pivot,$i)) < 1e-300} {
            return {}
        }
        for {set j 0} {$j < 4} {incr j} {
            lassign [list $normal($i,$j) $normal($pivot,$j)] normal($pivot,$j) normal($i,$j)
        }
        for {set k 0} {$k < 3} {incr k} {
            if {$k == $i} {
                continue
            }
            set factor [expr {$normal($k,$i) / $normal($i,$i)}]
            for {set j $i} {$j < 4} {incr j} {
                set normal($k,$j) [expr {$normal($k,$j) - $factor * $normal($i,$j)}]
            }
        }
    }
    set scale [expr {max(abs($normal(0,0)), abs($normal(1,1)), abs($normal(2,2)))}]
    foreach i {0 1 2} {
        if {abs($normal($i,$i)) < 1e-12 * $scale} {
            return {}
        }
    }
    return [lmap i {0 1 2} {expr {$normal($i,3) / $normal($i,$i)}}]
}

# the dac level of the units as drawn for an ideal level, with units 0 up to the count switched high
proc cresmo::drawn_level {level units} {
    if {[llength $units] != 4} {
        error "[llength $units] dac units, not 4"
    }
    set count [expr {round(2 * $level + 2)}]
    if {abs(2 * $level + 2 - $count) > 1e-9 || $count < 0 || $count > 4} {
        error "dac level $level is not one of -1, -1/2, 0, 1/2, 1"
    }
    set total [tcl::mathop::+ {*}$units]
    set sum 0.0
    for {set k 0} {$k < 4} {incr k} {
        set sum [expr {$sum + ($k < $count ? 1 : -1) * [lindex $units $k]}]
    }
    return [expr {$sum / $total}]
}

# level name of an input in FS, as in int1_step_error_m0p25
proc cresmo::level_name {level} {
    return [string map {- m + p . p} [format %+.2f $level]]
}

# int1 figures from the windows of a run of plan: the step error of each step against the model's
# own finite-gain step after the offset of the zero step is taken out, the offset on x1 a clock,
# and settling and tracking of the first full-scale step. A least-squares fit splits what the steps
# miss of the model's steps into an error of the whole charge (int1_step_error), a share of x1 that
# the model's finite-gain leak does not lose (int1_leak_error), and an error of the input alone
# that grows with it, e u (int1_input_slope), which the model leaves out (doc/notes/model.md).
# gains holds ratio, gain_db, swing_gain_db and units.
proc cresmo::int1_levels {windows plan gains {full_scale 0.8}} {
    if {[llength $windows] != [llength $plan]} {
        error "int1 table holds [llength $windows] integrating phi2 windows, not [llength $plan]"
    }
    foreach name {ratio gain_db swing_gain_db units} {
        if {![dict exists $gains $name]} {
            error "no $name for the int1 step"
        }
    }
    set units [dict get $gains units]
    set predicted {}
    foreach window $windows entry $plan {
        lassign $entry level dac use
        set input [dict get $window input]
        if {abs($input - $level) > 0.01} {
            error "int1 window [llength $predicted] has an input of [format %.4f $input] FS, not $level"
        }
        lappend predicted [model_step [dict get $window start] [expr {($input - [drawn_level $dac $units]) * $full_scale}] \
            [dict get $gains ratio] [dict get $gains gain_db] [dict get $gains swing_gain_db]]
    }

    set offset {}
    foreach window $windows entry $plan prediction $predicted {
        if {[lindex $entry 2] eq "zero"} {
            set offset [expr {[dict get $window step] - $prediction}]
        }
    }
    if {$offset eq ""} {
        error "int1 plan has no zero step"
    }

    set result [dict create int1_offset_v $offset]
    set rows {}
    set first 1
    foreach window $windows entry $plan prediction $predicted {
        lassign $entry level dac use
        if {$use ne "step"} {
            continue
        }
        if {abs($prediction) < 0.05} {
            error "int1 step at $level FS against dac level $dac is too small to measure"
        }
        set missed [expr {[dict get $window step] - $offset - $prediction}]
        dict set result int1_step_error_[level_name $level] [expr {$missed / $prediction}]
        lappend rows [list $prediction [dict get $window start] \
            [expr {[dict get $gains ratio] * $full_scale * $level * $level}] $missed]
        if {$first} {
            foreach {name key} {settle_ns int1_settle_ns tracking int1_tracking_error} {
                if {[dict get $window $name] eq ""} {
                    error "the first int1 step has no $name"
                }
                dict set result $key [dict get $window $name]
            }
            set first 0
        }
    }
    if {[llength $rows] < 3} {
        error "int1 plan has fewer than three steps"
    }
    set solution [least_squares $rows]
    if {$solution eq ""} {
        error "int1 steps cannot split the charge, leak and input errors"
    }
    lassign $solution charge leak slope
    dict set result int1_step_error $charge
    dict set result int1_leak_error $leak
    dict set result int1_input_slope $slope
    return $result
}

# CPU seconds of the children waited for so far, which /proc counts in ticks of 10 ms
proc cresmo::children_seconds {} {
    if {[catch {
        set channel [open /proc/self/stat r]
        set stat [read $channel]
        close $channel
    }]} {
        return {}
    }
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc cresmo::write_deck {root dir name substitutions} {
    set template [file join $root benches model $name.sp]
    if {![file readable $template]} {
        error "no deck template at $template"
    }
    set channel [open $template r]
    set text [string map $substitutions [read $channel]]
    close $channel
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "deck $name keeps $placeholder"
    }
    set deck [file join $dir blocks_$name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    return $deck
}

# one ngspice run in dir, which fails on a non-zero exit or an error line in its log
proc cresmo::run_deck {dir deck} {
    variable deck_seconds
    set log [file rootname $deck].log
    file delete -force $log
    set before [children_seconds]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    set after [children_seconds]
    if {$before ne "" && $after ne ""} {
        dict set deck_seconds [file tail [file rootname $deck]] [expr {$after - $before}]
    }
    if {$status} {
        set detail [lindex [split [string trim $message] \n] end]
        if {[file readable $log] && [catch {check_log $log} logged]} {
            set detail $logged
        }
        error "[file tail $deck]: ngspice failed: $detail"
    }
    check_log $log
    return $log
}

# pwl sources of the int1 deck for a plan: the input of clock j changes 8 ns before cal falls plus
# j clocks, in the phi2 before its phi1, and the decisions 4 ns after, in its phi1 ahead of phi2d;
# the start-up holds the first clock's levels
proc cresmo::int1_sources {plan release {vcm 0.9} {half_scale 0.4}} {
    set edge 1e-10
    set map {}
    lassign [lindex $plan 0] level dac
    set inp [list 0 0 20e-9 [expr {$vcm + $half_scale * $level}]]
    set inn [list 0 0 20e-9 [expr {$vcm - $half_scale * $level}]]
    set count [expr {round(2 * $dac + 2)}]
    for {set k 0} {$k < 4} {incr k} {
        set decision($k) [list 0 0 20e-9 [expr {$k < $count ? "{vdd}" : 0}]]
    }
    set previous [lindex $plan 0]
    for {set j 1} {$j < [llength $plan]} {incr j} {
        lassign [lindex $plan $j] level dac
        lassign $previous old_level old_dac
        set change [format %.6g [expr {$release - 8e-9 + 25e-9 * $j}]]
        if {$level != $old_level} {
            lappend inp $change [expr {$vcm + $half_scale * $old_level}] [expr {$change + $edge}] [expr {$vcm + $half_scale * $level}]
            lappend inn $change [expr {$vcm - $half_scale * $old_level}] [expr {$change + $edge}] [expr {$vcm - $half_scale * $level}]
        }
        set change [format %.6g [expr {$release + 4e-9 + 25e-9 * $j}]]
        set old_count [expr {round(2 * $old_dac + 2)}]
        set count [expr {round(2 * $dac + 2)}]
        for {set k 0} {$k < 4} {incr k} {
            if {($k < $count) != ($k < $old_count)} {
                lappend decision($k) $change [expr {$k < $old_count ? "{vdd}" : 0}] \
                    [expr {$change + $edge}] [expr {$k < $count ? "{vdd}" : 0}]
            }
        }
        set previous [lindex $plan $j]
    }
    lappend map @INP@ "pwl([join $inp])" @INN@ "pwl([join $inn])"
    for {set k 0} {$k < 4} {incr k} {
        lappend map @D${k}@ "pwl([join $decision($k)])"
    }
    return $map
}

proc cresmo::block_parameters {dir root header netlist vdd} {
    variable block_keys
    variable int1_startup_clocks
    variable int1_plan
    variable noise_band
    variable adder_steps
    variable deck_seconds
    set deck_seconds {}

    if {![finite $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set root [file normalize $root]
    set common [list @HEADER@ [file normalize $header] @NETLIST@ [file normalize $netlist] @ROOT@ $root]
    set parameters [dict create]

    # capacitors and ladder taps, with the integrators' own units
    set units [mim_units [file join $root spice integrator1.spice] integrator1 \
        {sump x1p top ci1p sumn x1n top ci1n} int1]
    append units \n [mim_units [file join $root spice integrator2.spice] integrator2 \
        {topp botp top cs2p topn botn top cs2n sump x2p top ci2p sumn x2n top ci2n} int2]
    set log [run_deck $dir [write_deck $root $dir caps [concat $common [list @INTEGRATOR_UNITS@ $units]]]]
    set parameters [dict merge $parameters \
        [log_values $log {cdac0 cdac1 cdac2 cdac3 ci1 cs2 ci2 adder_c_total tap_inner tap_outer}]]

    # adder gains
    set table [file join $dir blocks_adder.txt]
    file delete -force $table
    run_deck $dir [write_deck $root $dir adder [concat $common [list @TABLE@ $table]]]
    set parameters [dict merge $parameters [adder_gains [read_columns $table] $adder_steps]]

    # amplifier gains and noise
    set table [file join $dir blocks_ota_noise.txt]
    file delete -force $table
    set log [run_deck $dir [write_deck $root $dir ota [concat $common [list @TABLE@ $table]]]]
    set values [log_values $log {swing1 swing2 ota1_gain_db ota1_gain_swing_db ota2_gain_db ota2_gain_swing_db}]
    foreach ota {1 2} {
        set swing [dict get $values swing$ota]
        if {abs($swing - 0.8) > 0.01} {
            error "ota$ota spans $swing V between its swing points, not 0.8 V"
        }
        dict unset values swing$ota
    }
    set parameters [dict merge $parameters $values]
    dict set parameters ota1_noise_v2 [noise_power [read_columns $table] 600 200e3]

    # first integrator held in phi2: noise across the dac units, in band and folded
    set probe [file join $dir blocks_integrator1_probe.spice]
    set channel [open $probe w]
    puts $channel [probe_subckt [file join $root spice integrator1.spice] integrator1 integrator1_probe \
        {sump sumn topp topn cmfb}]
    close $channel
    set table [file join $dir blocks_noise.txt]
    file delete -force $table
    run_deck $dir [write_deck $root $dir noise [concat $common [list @PROBE@ $probe @TABLE@ $table]]]
    lassign $noise_band low edge high
    set spectrum [read_columns $table]
    dict set parameters int1_noise_band_v2 [noise_power $spectrum $low $edge onoise_spectrum]
    dict set parameters int1_noise_fold_v2 [noise_power $spectrum $edge $high onoise_spectrum]

    # first integrator steps: cal falls 0.2 ns after phi2 of the last start-up clock nominally ends
    set release [expr {(25 * $int1_startup_clocks + 20.2) * 1e-9}]
    set table [file join $dir blocks_int1.txt]
    file delete -force $table
    run_deck $dir [write_deck $root $dir int1 [concat $common [int1_sources $int1_plan $release] [list \
        @TABLE@ $table \
        @RELEASE@ $release \
        @RELEASE_END@ [expr {$release + 1e-10}] \
        @STOP@ [expr {$release + (28 + 25 * ([llength $int1_plan] - 1)) * 1e-9}]]]]
    set gains [dict create \
        ratio [expr {([dict get $parameters cdac0] + [dict get $parameters cdac1] + [dict get $parameters cdac2] \
            + [dict get $parameters cdac3]) / [dict get $parameters ci1]}] \
        gain_db [dict get $parameters ota1_gain_db] \
        swing_gain_db [dict get $parameters ota1_gain_swing_db] \
        units [lmap k {0 1 2 3} {dict get $parameters cdac$k}]]
    set parameters [dict merge $parameters \
        [int1_levels [int1_windows [read_columns $table] $vdd] $int1_plan $gains]]

    set result [dict create]
    foreach key $block_keys {
        if {![dict exists $parameters $key] || ![finite [dict get $parameters $key]]} {
            error "block parameter $key is missing"
        }
        dict set result $key [dict get $parameters $key]
    }
    return $result
}

# the lines of one .subckt, continuation lines joined, from the .subckt line to .ends
proc cresmo::subckt_lines {path name} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {[lindex $words 0] eq ".ends"} {
                return $found
            }
        }
    }
    error "$path holds no complete subckt $name"
}

# the subckt renamed, with inner nodes added in front of its ports; each must be a node of the body
proc cresmo::probe_subckt {path name probe nodes} {
    set lines [subckt_lines $path $name]
    set body [lrange $lines 1 end-1]
    foreach node $nodes {
        set used 0
        foreach line $body {
            if {[string index [string trim $line] 0] ni {* . ""} && $node in [lrange [regexp -all -inline {\S+} $line] 1 end]} {
                set used 1
                break
            }
        }
        if {!$used} {
            error "subckt $name has no node $node"
        }
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    return [join [concat [list ".subckt $probe [concat $nodes $ports]"] $body [list [lindex $lines end]]] \n]
}

# the MIM units of a subckt between node pairs, given as {from to new_from new_to ...}, renamed
# x<prefix>_<name> and placed between the new nodes; a pair with no unit fails
proc cresmo::mim_units {path name pairs prefix} {
    set units {}
    foreach {from to new_from new_to} $pairs {
        set count 0
        foreach line [subckt_lines $path $name] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase *cap_mim_m3_* [lindex $words 3]] && [lrange $words 1 2] eq [list $from $to]} {
                set instance x${prefix}_[string range [lindex $words 0] 1 end]
                lappend units [join [concat [list $instance $new_from $new_to] [lrange $words 3 end]]]
                incr count
            }
        }
        if {$count == 0} {
            error "subckt $name has no MIM unit from $from to $to"
        }
    }
    return [join $units \n]
}
