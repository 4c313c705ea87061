proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set rtl [file join $root rtl cal_ctrl.sv]
set sources [file join $root benches logic]
foreach path [list $rtl [file join $sources quantizer_model.sv] [file join $sources cal_ctrl_tb.sv] \
        [file join $sources cal_ctrl_reset_tb.sv]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# the bench files go first, so that cal_ctrl takes their timescale
set benches [list \
    [list cal_ctrl_tb [file join $sources quantizer_model.sv] [file join $sources cal_ctrl_tb.sv] $rtl] \
    [list cal_ctrl_reset_tb [file join $sources cal_ctrl_reset_tb.sv] $rtl]]

proc run {name command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        fail "$name failed: $message\n$text"
    }
}

proc summary {log pattern} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> first second]} {
            lappend found [list $first $second]
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] summary lines in $log, expected one"
    }
    return [lindex $found 0]
}

# compile and run
cd $dir
foreach files $benches {
    set top [lindex $files 0]
    run "compiling $top" [list iverilog -g2012 -Wall -o $top.vvp -s $top {*}[lrange $files 1 end]] \
        [file join $dir ${top}_compile.log]
    # a hung simulation must not hold the run for the bench's whole allowance
    run "simulating $top" [list timeout 300 vvp -n $top.vvp] [file join $dir $top.log]
}
cd $root

# figures
lassign [summary [file join $dir cal_ctrl_tb.log] \
    {^logic_bench summary: ([0-9]+) checks, ([0-9]+) failures$}] checks failures
lassign [summary [file join $dir cal_ctrl_reset_tb.log] \
    {^logic_reset summary: ([0-9]+) samples, ([0-9]+) unknown outputs$}] samples unknown
if {$checks == 0 || $samples == 0} {
    fail "the benches checked nothing ($checks checks, $samples samples)"
}

foreach {log pattern} {cal_ctrl_tb.log {^FAIL } cal_ctrl_reset_tb.log {^UNKNOWN }} {
    set channel [open [file join $dir $log] r]
    foreach line [split [read $channel] \n] {
        if {[regexp $pattern $line]} {
            puts $line
        }
    }
    close $channel
}
puts "logic: $checks checks in the bench, $samples samples in the reset test"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
