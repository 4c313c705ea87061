# generated devices are cached by their parameters, and every cell def is centred on its origin
snap internal
array set devices {}
array set extent {}

proc device {type overrides} {
  global devices extent
  set key "$type $overrides"
  if {[info exists devices($key)]} { return $devices($key) }
  set params [sky130::sky130_fd_pr__${type}_defaults]
  foreach {name value} $overrides { dict set params $name $value }
  set here [cellname list self]
  load scratch -silent
  box values 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$type generated {*}$params
  set def [instance list celldef generated]
  select cell generated
  delete
  load $def -silent
  set extent($def) [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
  load $here -silent
  set devices($key) $def
  return $def
}

# magic's internal grid is 5 nm
proc um {v} { expr {round($v * 200)} }

proc setbox {x0 y0 x1 y1} {
  box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc place {def name x y} {
  setbox $x $y $x $y
  getcell $def child 0 0
  identify $name
}

proc rect {layer x0 y0 x1 y1} {
  setbox $x0 $y0 $x1 $y1
  paint $layer
}

# a contact square, inside which magic draws the cut and both metals
proc contact {layer x y {size 0.4}} {
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set stack_layers {locali viali metal1 via1 metal2 via2 metal3 via3 metal4}
set contact_size {viali 0.23 via1 0.26 via2 0.28 via3 0.32}

# contacts from one metal up or down to another at one point, each with a pad of both
# metals around it, because a contact in magic holds only the cut and its least enclosure
proc stack {x y from to} {
  global stack_layers contact_size
  set i [lsearch $stack_layers $from]
  set j [lsearch $stack_layers $to]
  if {$i > $j} { set k $i; set i $j; set j $k }
  set layers [lrange $stack_layers $i $j]
  foreach layer $layers {
    if {[dict exists $contact_size $layer]} {
      set size [dict get $contact_size $layer]
      set k [lsearch $stack_layers $layer]
      foreach metal [list [lindex $stack_layers [expr {$k - 1}]] [lindex $stack_layers [expr {$k + 1}]]] {
        if {$metal != "locali"} { contact $metal $x $y [expr {$size + 0.2}] }
      }
    }
  }
  foreach layer $layers {
    if {[dict exists $contact_size $layer]} {
      contact $layer $x $y [dict get $contact_size $layer]
    }
  }
}

proc pin {name layer x0 y0 x1 y1} {
  setbox $x0 $y0 $x1 $y1
  label $name c $layer
}

# magic checks abutting subcells only where their layers coincide exactly, and the guard
# rings of devices of unequal height meet part way, so the cell is written flat
proc finish {cell} {
  if {[cellname list self] != $cell} {
    flatten $cell
    load $cell -silent
  }
  select top cell
  global env
  if {[info exists env(LAYOUT_CHECK)]} {
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC $cell: $errors"
    foreach {why boxes} [drc listall why] {
      puts "  [llength $boxes] x $why: [lrange $boxes 0 2]"
    }
  }
  file mkdir build/layout
  gds write build/layout/$cell.gds
}
