set pitch 0.55
set track_half 0.13
if {![info exists mirror]} { set mirror {} }
set margin 0.5

# devices and their x
set devs {}
set terms {}
set nrows [llength $rows]
for {set r 0} {$r < $nrows} {incr r} {
  lassign [lindex $rows $r] model list shift
  if {$shift == ""} { set shift 0.0 }
  set p [string match p* $model]
  set supply($r) [expr {$p ? "vdd" : "vss"}]
  set width 0.0
  set height($r) 0.0
  set placed {}
  foreach d $list {
    if {[lindex $d 0] == "gap"} {
      lappend placed [list gap [lindex $d 1]]
      set width [expr {$width + [lindex $d 1]}]
      continue
    }
    lassign $d name w l left gate right
    set def [device $model [list w $w l $l nf 1 topc 0 botc 1]]
    lassign $extent($def) x0 y0 x1 y1
    lappend placed [list $name $def $w $l $left $gate $right $x1 $y1]
    set width [expr {$width + 2 * $x1}]
    set height($r) [expr {max($height($r), 2 * $y1)}]
  }
  set x [expr {$shift - $width / 2.0}]
  set group_start $x
  set tied 0
  set k 0
  foreach d $placed {
    if {[lindex $d 0] == "gap"} {
      if {!$tied} { lappend ties($r) $group_start $x }
      if {$p} { lappend wells($r) $x [expr {$x + [lindex $d 1]}] }
      set x [expr {$x + [lindex $d 1]}]
      set group_start $x
      set tied 0
      continue
    }
    lassign $d name def w l left gate right hx hy
    if {$name == "u"} { set name "U${r}_$k" }
    incr k
    set cx [expr {$x + $hx}]

    # the generator centres the source and drain strips (l + 0.29) apart
    set half [expr {($l + 0.29) / 2.0}]
    lappend devs [list $r $name $def $cx $hy $w $p]
    lappend terms [list [expr {$r + 1}] up $left [expr {$cx - $half}] $name]
    lappend terms [list [expr {$r + 1}] up $right [expr {$cx + $half}] $name]
    lappend terms [list $r down $gate $cx $name]
    if {$left == $supply($r) || $right == $supply($r)} { set tied 1 }
    set x [expr {$x + 2 * $hx}]
  }
  if {!$tied} { lappend ties($r) $group_start $x }

  # a group of devices with no source on the supply ties its ring at both ends
  if {[info exists ties($r)]} {
    foreach xe $ties($r) {
      lappend terms [list [expr {$r + 1}] up $supply($r) $xe tie$r]
    }
  }
}

# channels
# channel c lies below row c. Each net in a channel gets a track that reaches every
# terminal and the net's spine, and nets that leave the row below take the lower tracks.
proc spine_range {net} {
  global terms
  set cs [lmap t $terms {if {[lindex $t 2] == $net} {lindex $t 0} else continue}]
  list [tcl::mathfunc::min {*}$cs] [tcl::mathfunc::max {*}$cs]
}

for {set c 0} {$c <= $nrows} {incr c} {
  set nets($c) {}
}
foreach t $terms {
  lassign $t c dir net x
  lappend span($c,$net) $x
  if {$dir == "up"} { set lower($c,$net) 1 }
  if {[lsearch $nets($c) $net] < 0} { lappend nets($c) $net }
}
foreach {net x} $columns {
  lassign [spine_range $net] c0 c1
  set column($net) [list $x $c0 $c1]
  for {set c $c0} {$c <= $c1} {incr c} {
    if {[info exists span($c,$net)]} { lappend span($c,$net) $x }
  }
}

for {set c 0} {$c <= $nrows} {incr c} {
  set order {}
  foreach group {1 0} {
    set items {}
    foreach net $nets($c) {
      if {[info exists lower($c,$net)] == $group} {
        lappend items [list $net [expr {[tcl::mathfunc::min {*}$span($c,$net)] - 0.3}] \
          [expr {[tcl::mathfunc::max {*}$span($c,$net)] + 0.3}]]
      }
    }
    set items [lsort -real -index 1 $items]
    set ends {}
    foreach item $items {
      lassign $item net a b
      if {[info exists tracks($c,$net)]} continue

      # a mirrored pair takes one track, or two neighbours where the halves overlap
      set partner ""
      if {[dict exists $mirror $net]} {
        set other [dict get $mirror $net]
        set found [lsearch -index 0 $items $other]
        if {$found >= 0} { set partner [lindex $items $found] }
      }
      if {$partner == ""} {
        set need 1
        set b_end $b
      } else {
        lassign $partner pnet pa pb
        set need [expr {($pa < $b + 0.6 && $a < $pb + 0.6) ? 2 : 1}]
        set b_end [expr {max($b, $pb)}]
      }
      set track -1
      for {set i 0} {$i + $need <= [llength $ends]} {incr i} {
        set free 1
        for {set k 0} {$k < $need} {incr k} {
          if {[lindex $ends [expr {$i + $k}]] + 0.6 >= $a} { set free 0 }
        }
        if {$free} { set track $i; break }
      }
      if {$track < 0} {
        set track [llength $ends]
        for {set k 0} {$k < $need} {incr k} { lappend ends 0 }
      }
      for {set k 0} {$k < $need} {incr k} { lset ends [expr {$track + $k}] $b_end }
      set tracks($c,$net) [expr {[llength $order] + $track}]
      set extent_of($c,$net) [list $a $b]
      if {$partner != ""} {
        set tracks($c,$pnet) [expr {[llength $order] + $track + $need - 1}]
        set extent_of($c,$pnet) [list $pa $pb]
      }
    }
    set order [concat $order $ends]
  }
  set ntracks($c) [llength $order]
}

# rows and channels in y
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
  set base($c) [expr {$y + $margin}]
  set y [expr {$base($c) + $margin + max(0, $ntracks($c) - 1) * $pitch + $margin}]
  if {$c < $nrows} {
    set rowy($c) $y
    set y [expr {$y + $height($c)}]
  }
}
set top $y
proc track_y {c net} {
  global base tracks pitch
  expr {$base($c) + $tracks($c,$net) * $pitch}
}

# devices
# the generator puts the diffusion 0.155 um (nfet) or 0.18 um (pfet) above the centre of
# the cell, with the gate contact below it
foreach d $devs {
  lassign $d r name def cx hy w p
  set cy [expr {$rowy($r) + $hy}]
  place $def $name $cx $cy
  set bottom [expr {$cy - $w / 2.0 + ($p ? 0.18 : 0.155)}]
  set diff_top($name) [expr {$bottom + $w}]
  set pad_top($name) [expr {$bottom - ($p ? 0.205 : 0.16)}]
  set ring_top($name) [expr {$cy + $hy}]
}

# wells across the gaps of pfet rows
foreach r [array names wells] {
  foreach {x0 x1} $wells($r) {
    rect nwell $x0 [expr {$rowy($r) - 0.3}] $x1 [expr {$rowy($r) + $height($r) + 0.3}]
  }
}

# stubs
# sources and drains leave each device upwards on metal1 and gates leave downwards, so a
# channel holds the outputs of the row below and the inputs of the row above. A supply
# contacts the guard ring where its stub crosses it.
set stubs {}
foreach t $terms {
  lassign $t c dir net x name
  set yt [track_y $c $net]
  if {$dir == "up"} {
    if {[string match tie* $name]} {
      set r [expr {$c - 1}]
      foreach d $devs {
        lassign $d rr dn def cx
        if {$rr == $r && abs($x - $cx) <= [lindex $extent($def) 2] + 0.01} {
          set y0 $ring_top($dn)
        }
      }
      contact viali $x $y0 0.17
      set y0 [expr {$y0 - 0.145}]
    } else {
      set y0 [expr {$diff_top($name) - 0.05}]
      set r [expr {$c - 1}]
      if {$net == $supply($r)} { contact viali $x $ring_top($name) 0.17 }
    }
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] [expr {$yt + 0.16}]
    lappend stubs [list $net [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$yt + 0.16}]]
  } else {
    set y1 $pad_top($name)
    rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] $y1
    lappend stubs [list $net [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] $y1]
  }
  rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
  contact via1 $x $yt 0.26
}

# stubs of different nets must not meet
set clashes 0
for {set i 0} {$i < [llength $stubs]} {incr i} {
  lassign [lindex $stubs $i] na ax0 ay0 ax1 ay1
  for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
    lassign [lindex $stubs $j] nb bx0 by0 bx1 by1
    if {$ax0 < $bx1 + 0.14 && $bx0 < $ax1 + 0.14 && $ay0 < $by1 + 0.14 && $by0 < $ay1 + 0.14} {
      if {$na != $nb} {
        puts "stubs of $na and $nb meet near x [format %.2f $ax0], y [format %.2f $ay0]"
        incr clashes
      } elseif {$ay0 < $by1 && $by0 < $ay1} {
        # stubs of one net that nearly touch are joined, so that no notch is left between them
        rect metal1 [expr {min($ax0, $bx0)}] [expr {max($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {min($ay1, $by1)}]
      }
    }
  }
}

# tracks
foreach key [array names tracks] {
  lassign [split $key ,] c net
  lassign $extent_of($c,$net) a b
  set yt [track_y $c $net]
  rect metal2 $a [expr {$yt - $track_half}] $b [expr {$yt + $track_half}]
}

# spines
foreach net [array names column] {
  lassign $column($net) x c0 c1
  set ys {}
  for {set c $c0} {$c <= $c1} {incr c} {
    if {[info exists tracks($c,$net)]} {
      set yt [track_y $c $net]
      lappend ys $yt
      stack $x $yt metal2 metal3
    }
  }
  set spine_bottom($net) [tcl::mathfunc::min {*}$ys]
  set spine_top($net) [tcl::mathfunc::max {*}$ys]
  rect metal3 [expr {$x - 0.15}] $spine_bottom($net) [expr {$x + 0.15}] $spine_top($net)
}

# nets that still need a spine
set missing 0
foreach net [lsort -unique [lmap t $terms {lindex $t 2}]] {
  lassign [spine_range $net] c0 c1
  if {$c0 != $c1 && ![info exists column($net)]} {
    puts "$net spans channels $c0 to $c1 and has no spine"
    incr missing
  }
}
if {$clashes || $missing} {
  error "$clashes stub clashes and $missing missing spines"
}
