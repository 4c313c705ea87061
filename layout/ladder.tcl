source [file join [file dirname [info script]] lib.tcl]

load ladder -silent

# string
# 41 columns in two rows, with dummies in columns 0 and 40
# the upper row runs from vrefp to the centre and the lower row from the centre back to
# vrefn, so each tap faces its mirror across the middle of the array.
set units [device res_high_po_2p85 {l 2.3 nx 41 m 2}]
place $units xstring 0 0

# contact heads of the generated units, from the centre of the array
proc column {c} { expr {($c - 20) * 3.33} }
set head(a_top)    {4.615 6.66}
set head(a_bottom) {0.32 2.365}
set head(b_top)    {-2.365 -0.32}
set head(b_bottom) {-6.66 -4.615}

proc join_heads {row side c} {
  global head
  lassign $head(${row}_$side) y0 y1
  rect metal1 [expr {[column $c] - 1.405}] $y0 [expr {[column [expr {$c + 1}]] + 1.405}] $y1
}

for {set c 1} {$c < 39} {incr c} {
  if {$c % 2} {
    join_heads a bottom $c
    join_heads b top $c
  } else {
    join_heads a top $c
    join_heads b bottom $c
  }
}

# centre, where the upper row turns into the lower one
rect metal1 [expr {[column 39] - 0.75}] -0.5 [expr {[column 39] + 0.75}] 0.5

# dummies tied to the guard ring
foreach c {0 40} {
  set x [column $c]
  if {$c == 0} {
    set x0 -68.6; set x1 [expr {$x - 1.2}]
  } else {
    set x0 [expr {$x + 1.2}]; set x1 68.6
  }
  foreach {y0 y1} {4.56 6.72 0.26 2.42 -2.42 -0.26 -6.72 -4.56} {
    rect locali $x0 $y0 $x1 $y1
  }
}

# guard ring to vss on both long sides
foreach y {7.285 -7.285} {
  rect metal1 -68.6 [expr {$y - 0.2}] 68.6 [expr {$y + 0.2}]
  for {set x -66.0} {$x < 67.0} {set x [expr {$x + 3.0}]} {
    contact viali $x $y 0.23
  }
}

# taps and ends
# tp3 and tn3 leave between columns 36 and 37, tp1 and tn1 between 38 and 39
set x3 [expr {([column 36] + [column 37]) / 2.0}]
set x1 [expr {([column 38] + [column 39]) / 2.0}]
set xr [column 1]
set top 42.2
foreach {net x y0 y1} [list tp3 $x3 5.64 9.0 tp1 $x1 5.64 9.0 vrefp $xr 5.64 $top \
    tn3 $x3 -5.64 -9.0 tn1 $x1 -5.64 -9.0 vrefn $xr -5.64 -$top] {
  stack $x $y0 metal1 metal2
  rect metal2 [expr {$x - 0.2}] [expr {min($y0, $y1)}] [expr {$x + 0.2}] [expr {max($y0, $y1)}]
  set ends($net) [list $x $y1]
}
pin vrefp metal2 [expr {$xr - 0.2}] [expr {$top - 0.4}] [expr {$xr + 0.2}] $top
pin vrefn metal2 [expr {$xr - 0.2}] -$top [expr {$xr + 0.2}] [expr {0.4 - $top}]
foreach net {tp3 tp1 tn3 tn1} {
  set x [lindex $ends($net) 0]
  set y [expr {[lindex $ends($net) 1] > 0 ? 8.0 : -8.0}]
  pin $net metal2 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
}
pin vss metal1 -68.0 7.085 -66.5 7.485

# decoupling capacitors
# the tp1 and tn1 capacitors sit over their own taps, and tp3 and tn3 reach the outer
# pair on metal4 below the plates.
set cap [device cap_mim_m3_1 {w 30 l 30}]
set capx(inner) 52.7
set capx(outer) 17.5
set capy 27.0
foreach {net side sign} {tp1 inner 1 tp3 outer 1 tn1 inner -1 tn3 outer -1} {
  set cx $capx($side)
  set cy [expr {$sign * $capy}]
  place $cap x$net $cx $cy
  lassign $ends($net) x y
  stack $x $y metal2 metal4
  set yedge [expr {$cy - $sign * 14.0}]
  if {$side == "inner"} {
    rect metal4 [expr {$x - 0.3}] [expr {min($y, $yedge)}] [expr {$x + 0.3}] [expr {max($y, $yedge)}]
  } else {
    set xp [expr {$cx + 10.0}]
    rect metal4 $xp [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 $xp [expr {min($y, $yedge)}] [expr {$xp + 0.6}] [expr {max($y, $yedge)}]
  }

  # bottom plate down to the vss bar
  set xv [expr {$cx - 14.0}]
  set ybar [expr {$sign * 7.285}]
  set yplate [expr {$cy - $sign * 15.0}]
  rect metal3 [expr {$xv - 0.3}] [expr {min($ybar, $yplate)}] [expr {$xv + 0.3}] [expr {max($ybar, $yplate)}]
  stack $xv $ybar metal1 metal3
}

finish ladder
quit -noprompt
