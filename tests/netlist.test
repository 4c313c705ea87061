package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

set unit "sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15"

test merge_parallel-1 {parallel copies become one instance with m and mean areas} -body {
    cresmo::merge_parallel [join [list \
        ".subckt trim a b vss" \
        "X1 t a t vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15" \
        "C1 a vss 1e-15" \
        "X2 t a t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=0.42 l=0.15" \
        ".ends trim"] \n]
} -result [join [list \
    ".subckt trim a b vss" \
    "X1 t a t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.15 m=2" \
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
    "X1 c g c b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2" \
    "X2 c g c b sky130_fd_pr__nfet_01v8 w=2 l=0.15" \
    "X3 c h c b sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
    "X4 c g c b sky130_fd_pr__pfet_01v8 w=1 l=0.15"] \n]

test merge_parallel-4 {an existing m counts in both orders} -body {
    list [cresmo::merge_parallel "X1 c g c b $unit m=3\nX2 c g c b $unit"] \
        [cresmo::merge_parallel "X1 c g c b $unit\nX2 c g c b $unit m=3"]
} -result [list "X1 c g c b $unit m=4" "X1 c g c b $unit m=4"]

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

cleanupTests
