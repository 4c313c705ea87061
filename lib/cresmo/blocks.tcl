namespace eval cresmo {
    variable block_keys {
        ota1_gain_db ota1_gain_swing_db ota2_gain_db ota2_gain_swing_db ota1_noise_v2
        int1_step_error int1_tracking_error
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
proc cresmo::noise_power {table low high} {
    foreach name {frequency inoise_spectrum} {
        if {![dict exists $table $name]} {
            error "noise table has no column $name"
        }
    }
    set frequencies [dict get $table frequency]
    set power {}
    foreach density [dict get $table inoise_spectrum] {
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

# the one integrating phi2 of the int1 deck: step error, read where phi2 starts to fall as int1_post
# reads a step at the end of an ordinary phi2, and input tracking error, each a signed fraction
proc cresmo::int1_step {table vdd level {full_scale 0.8}} {
    foreach name {time x1 sampled input} {
        if {![dict exists $table $name]} {
            error "int1 table has no column $name"
        }
        set $name [dict get $table $name]
    }
    set windows {}
    foreach window [phase2_windows $table $vdd] {
        if {![dict get $window reset]} {
            lappend windows $window
        }
    }
    if {[llength $windows] != 1} {
        error "int1 table holds [llength $windows] integrating phi2 windows, not 1"
    }
    set window [lindex $windows 0]
    set rise [dict get $window rise]
    set hold [dict get $window hold]
    set sampled_at [dict get $window sampled_at]

    set differential [sample_at $time $input $sampled_at]
    set u [expr {$differential / $full_scale}]
    if {abs(abs($u - $level) - 1.0) > 0.01} {
        error "input $u FS against dac level $level is not a full-scale step"
    }
    set ideal [expr {($u - $level) / 2.0 * $full_scale}]
    set step [expr {[sample_at $time $x1 $hold] - [sample_at $time $x1 $rise]}]

    # the caps hold -input: a shortfall in what they hold is a negative error
    set held [expr {-[sample_at $time $sampled $sampled_at]}]
    return [dict create \
        int1_step_error [expr {$step / $ideal - 1.0}] \
        int1_tracking_error [expr {$held / $differential - 1.0}]]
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

proc cresmo::block_parameters {dir root header netlist vdd} {
    variable block_keys
    variable int1_startup_clocks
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

    # capacitors and ladder taps
    set log [run_deck $dir [write_deck $root $dir caps $common]]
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

    # first integrator: cal falls 0.2 ns after phi2 of the last start-up clock nominally ends, so the
    # next phi2 takes the step of +0.5 FS against dac level -1/2
    set release [expr {(25 * $int1_startup_clocks + 20.2) * 1e-9}]
    set table [file join $dir blocks_int1.txt]
    file delete -force $table
    run_deck $dir [write_deck $root $dir int1 [concat $common [list \
        @TABLE@ $table \
        @RELEASE@ $release \
        @RELEASE_END@ [expr {$release + 1e-10}] \
        @STOP@ [expr {$release + 28e-9}]]]]
    set parameters [dict merge $parameters [int1_step [read_columns $table] $vdd -0.5]]

    set result [dict create]
    foreach key $block_keys {
        if {![dict exists $parameters $key] || ![finite [dict get $parameters $key]]} {
            error "block parameter $key is missing"
        }
        dict set result $key [dict get $parameters $key]
    }
    return $result
}
