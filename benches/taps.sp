taps bench: ladder tap ratios from the operating point
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vss vss 0 0
xladder vrefp vrefn tp3 tp1 tn1 tn3 vss ladder

.control
set num_threads=1
op
let inner = (v(tp1) - v(tn1)) / (v(vrefp) - v(vrefn))
let outer = (v(tp3) - v(tn3)) / (v(vrefp) - v(vrefn))
let inner_error_pct = 100 * (inner * 78 / 2 - 1)
let outer_error_pct = 100 * (outer * 78 / 6 - 1)
print inner outer inner_error_pct outer_error_pct
.endc
.end
