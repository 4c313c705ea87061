proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make openroad yosys timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set config [file join $root flow config.mk]
if {![file readable $config]} {
    fail "cannot read $config"
}

# abc hangs under yosys where TMPDIR is long and TERM is unset or dumb, as under signoff
set env(TMPDIR) /tmp
set env(TERM) xterm

# flow
cd $dir
set log [file join $dir flow.log]
if {[catch {exec timeout 540 make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$dir >& $log} message]} {
    set lines [split [string trimright [read_text $log]] \n]
    fail "the flow stopped: $message\n[join [lrange $lines end-30 end] \n]"
}
cd $root

set logs [file join $dir logs sky130hd cal_ctrl base]
set reports [file join $dir reports sky130hd cal_ctrl base]

# router violations after the last iteration
set counts [regexp -all -inline {Number of violations = ([0-9]+)\.} [read_text [file join $logs 5_2_route.log]]]
if {[llength $counts] == 0} {
    fail "no violation count in 5_2_route.log"
}
set violations [lindex $counts end]

# worst path of each group over both corners, extracted
set report [read_text [file join $reports 6_finish.rpt]]
proc worst_slack {report section} {
    set start [string first "finish report_checks -path_delay $section\n" $report]
    if {$start < 0} {
        fail "no report_checks -path_delay $section in 6_finish.rpt"
    }
    set end [string first "\n======" $report $start]
    set text [string range $report $start [expr {$end < 0 ? "end" : $end}]]
    set slacks [regexp -all -inline -line {^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $text]
    set corners [regexp -all -inline -line {^Corner: (\S+)} $text]
    if {[llength $slacks] == 0 || [llength $corners] != [llength $slacks]} {
        fail "cannot read the slack of report_checks -path_delay $section"
    }
    set worst {}
    foreach {slack_line slack} $slacks {corner_line corner} $corners {
        if {$corner ni {slow fast}} {
            fail "path at corner $corner, expected slow or fast"
        }
        if {$worst eq "" || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    return $worst
}
lassign [worst_slack $report max] setup setup_corner
lassign [worst_slack $report min] hold hold_corner

puts "flow: worst setup path at $setup_corner, worst hold path at $hold_corner"
puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
