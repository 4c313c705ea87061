namespace eval cresmo {}

# parameters the model reads besides the block runs: bench references, band and the offset bound
proc cresmo::model_parameters {blocks temperature} {
    if {![string is double -strict $temperature]} {
        error "temperature '$temperature' is not a number"
    }
    set parameters $blocks
    dict set parameters vrefp 1.3
    dict set parameters vrefn 0.5
    dict set parameters kelvin [expr {$temperature + 273.15}]
    dict set parameters oversampling 100
    # the residual offsets are drawn within the residual_offset limit, not measured
    dict set parameters offset_bound 2.0e-3
    return $parameters
}

# the mismatch sample's seed draws the offsets and the noise; a run without a sample takes seed 1
proc cresmo::model_seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

proc cresmo::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![string is double -strict $value]} {
            close $channel
            error "model parameter '$name' = '$value' is not a name and a number"
        }
        puts $channel "$name $value"
    }
    close $channel
}

proc cresmo::build_model {root dir} {
    set image [file join $dir cresmo_model.vvp]
    if {[catch {exec iverilog -g2012 -o $image [file join $root model cresmo_model.sv] 2>@1} message]} {
        error "model does not compile: $message"
    }
    return $image
}

# block runs of this corner and sample into the run's parameter file, and the model built beside it;
# returns the model image, the parameter file and the block parameters
proc cresmo::prepare_model {dir root} {
    require_env SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP
    set blocks [block_parameters $dir $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
    set path [file join $dir model_parameters.txt]
    write_parameters $path [model_parameters $blocks $::env(SIGNOFF_TEMP)]
    return [list [build_model $root $dir] $path $blocks]
}

# runs the model and returns its table of level x1 x2 q u, one row a clock
proc cresmo::run_model {image parameters_path stream options} {
    set arguments [list +parameters=$parameters_path +out=$stream]
    dict for {name value} $options {
        lappend arguments +$name=$value
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} message]} {
        error "model run failed: $message"
    }
    if {[regexp -line {^(FATAL|ERROR|.*\$fatal).*$} $message line]} {
        error "model run failed: $line"
    }
    set table [read_columns $stream {level x1 x2 q u}]
    if {[llength [dict get $table level]] != [dict get $options clocks]} {
        error "model wrote [llength [dict get $table level]] clocks, not [dict get $options clocks]"
    }
    return $table
}

proc cresmo::rms {values} {
    if {[llength $values] == 0} {
        error "no values for an rms"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}
