package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

set unit "sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15"

test merge_parallel-1 {parallel copies become one instance with mult, m and mean areas} -body {
    cresmo::merge_parallel [join [list \
        ".subckt trim a b vss" \
        "X1 t a t vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15" \
        "C1 a vss 1e-15" \
        "X2 t a t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=0.42 l=0.15" \
        ".ends trim"] \n]
} -result [join [list \
    ".subckt trim a b vss" \
    "X1 t a t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.15 mult=2 m=2" \
    "C1 a vss 1e-15" \
    ".ends trim"] \n]

test merge_parallel-2 {parallel transistors keep one instance a finger} -body {
    cresmo::merge_parallel "X1 d g s b $unit\nX2 s g d b $unit"
} -result "X1 d g s b $unit\nX2 s g d b $unit"

test merge_parallel-3 {another width, gate or model stays apart} -body {
    cresmo::merge_parallel [join [list \
        "X1 c g c b sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "X2 c g c b sky130_fd_pr__nfet_01v8 w=2 l=0.15" \
        "X3 c h c b sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "X4 c g c b sky130_fd_pr__pfet_01v8 w=1 l=0.15" \
        "X5 c g c b sky130_fd_pr__nfet_01v8 w=1.0 l=0.15"] \n]
} -result [join [list \
    "X1 c g c b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2" \
    "X2 c g c b sky130_fd_pr__nfet_01v8 w=2 l=0.15" \
    "X3 c h c b sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
    "X4 c g c b sky130_fd_pr__pfet_01v8 w=1 l=0.15"] \n]

test merge_parallel-4 {an existing m counts in both orders} -body {
    list [cresmo::merge_parallel "X1 c g c b $unit m=3\nX2 c g c b $unit"] \
        [cresmo::merge_parallel "X1 c g c b $unit\nX2 c g c b $unit m=3"]
} -result [list "X1 c g c b $unit mult=4 m=4" "X1 c g c b $unit mult=4 m=4"]

test merge_parallel-9 {an existing mult is replaced by the group's count} -body {
    cresmo::merge_parallel "X1 c g c b $unit mult=3 m=3\nX2 c g c b $unit"
} -result "X1 c g c b $unit mult=4 m=4"

test merge_parallel-5 {resistors and capacitors pass unchanged} -body {
    cresmo::merge_parallel "X1 a b vss sky130_fd_pr__res_high_po_2p85 l=2.3\nX2 a b vss sky130_fd_pr__res_high_po_2p85 l=2.3"
} -result "X1 a b vss sky130_fd_pr__res_high_po_2p85 l=2.3\nX2 a b vss sky130_fd_pr__res_high_po_2p85 l=2.3"

test merge_parallel-6 {a garbled parameter fails} -body {
    cresmo::merge_parallel "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l"
} -returnCodes error -result {parameter 'l' of X1 is not NAME=VALUE}

test merge_parallel-7 {a missing length fails} -body {
    cresmo::merge_parallel "X1 d g s b sky130_fd_pr__nfet_01v8 w=1"
} -returnCodes error -result {X1 has no number for l}

test merge_parallel-8 {continuation lines fail} -body {
    cresmo::merge_parallel "X1 d g s b sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15"
} -returnCodes error -match glob -result {continuation lines are not read*}

# relative drain-current spread of 40 copies of one MOS line as a transistor, from the kit's
# mismatch models at tt, each copy its own instance
proc current_spread {line} {
    global env
    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                 sky130A libs.tech combined]
    set lines [list "* mismatch spread" ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1" \
                   ".param process_mc_factor=1 mismatch_factor=1"]
    foreach file {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
                  continuous/parameters_cap_nom.spice continuous/models_global.spice
                  continuous/models_fet.spice corners/tt.spice} {
        set path [file join $kit $file]
        if {![file readable $path]} {
            error "kit file $path is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option scale=1.0u" ".options parser scale=1.0u" ".option seed=7" \
        "vd d 0 0.9" "vg g 0 0.9"
    set fields [cresmo::mos_fields $line]
    if {$fields eq ""} {
        error "'$line' is not a MOS line"
    }
    lassign $fields name terminals model parameters
    set words {}
    dict for {key value} $parameters {
        lappend words $key=$value
    }
    for {set k 0} {$k < 40} {incr k} {
        lappend lines "v$k d d$k 0" "x$k d$k g 0 0 $model [join $words]"
    }
    lappend lines ".control" "op" "let current = vector(40)" "let k = 0" "while k < 40" \
        "let current\[k\] = i(v\$&k)" "let k = k + 1" "end" \
        "let spread = sqrt(mean((current - mean(current))^2)) / mean(current)" \
        "print spread" ".endc" ".end"

    set folder [makeDirectory merged_mismatch]
    makeFile "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n" .spiceinit $folder
    makeFile [join $lines \n] mismatch.sp $folder
    set log [exec sh -c "cd '$folder' && ngspice -b mismatch.sp 2>&1"]
    removeDirectory merged_mismatch
    if {![regexp -line {^spread = (\S+)} $log -> spread] || ![string is double -strict $spread]
        || $spread <= 0} {
        error "ngspice printed no spread"
    }
    return $spread
}

# the same seed and instance order give every copy the same draw in both decks, so the
# ratio of spreads shows the scaling alone: 1/sqrt(16) for mult=16, and 1 for m alone
set capacitor "sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15"
set sixteen [join [lmap k [lrepeat 16 0] {set line "X1 t fa t vss $capacitor"}] \n]

test merged_mismatch-1 {a merged 16-unit capacitor keeps a quarter of one unit's spread} -body {
    set ratio [expr {[current_spread [cresmo::merge_parallel $sixteen]] / [current_spread "X1 t fa t vss $capacitor"]}]
    expr {$ratio > 0.2 && $ratio < 0.3 ? "quarter" : "ratio $ratio"}
} -result quarter

test merged_mismatch-2 {the same device with m alone keeps one unit's spread} -body {
    set ratio [expr {[current_spread "X1 t fa t vss $capacitor m=16"] / [current_spread "X1 t fa t vss $capacitor"]}]
    expr {$ratio > 0.8 ? "unit" : "ratio $ratio"}
} -result unit

test merged_mismatch-3 {a line that is not a MOS device fails} -body {
    current_spread "C1 fa vss 1e-15"
} -returnCodes error -result {'C1 fa vss 1e-15' is not a MOS line}

rename current_spread {}
cleanupTests
