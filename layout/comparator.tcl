source [file join [file dirname [info script]] lib.tcl]

load comparator_cells -silent

# placement
# rows from the bottom, each device as {name width length left gate right}. Every
# device is one finger, so each input pair, tail and capacitor of nf = 2 is drawn as two,
# which LVS merges back. The gaps beside the pfet capacitors of row 4 keep their gate
# stubs clear of the tail and dummy stubs that rise from row 3.
set unit {0.84 0.15}
proc units {count net gate} {
  global unit
  lmap i [lrepeat $count 0] {list u [lindex $unit 0] [lindex $unit 1] $net $gate $net}
}

set rows [list \
  [list nfet_01v8 {
    {M1 0.42 0.15 vss cal calb}
    {M26 3.36 0.15 vss t4 t4b} {M30 1.68 0.15 vss t3 t3b} {M34 0.84 0.15 vss t2 t2b}
    {M38 0.42 0.15 vss t1 t1b} {M42 0.42 0.15 vss t0 t0b}
    {M66 0.84 0.15 vss ia sqb} {M67 0.84 0.15 sqb sq vss} {M74 1 0.15 vss sqb d}
    {gap 3.0}
    {M76 1 0.15 dummy sq vss} {M71 0.84 0.15 sq sqb vss} {M70 0.84 0.15 vss ib sq}
    {M44 0.42 0.15 t0r t0b vss} {M40 0.42 0.15 t1r t1b vss}
    {M36 0.84 0.15 t2r t2b vss} {M32 1.68 0.15 t3r t3b vss} {M28 3.36 0.15 t4r t4b vss}
    {M3 0.42 0.15 calr calb vss}
  }] \
  [list pfet_01v8 {
    {M2 0.84 0.15 vdd cal calb}
    {M27 6.72 0.15 vdd t4 t4b} {M31 3.36 0.15 vdd t3 t3b} {M35 1.68 0.15 vdd t2 t2b}
    {M39 0.84 0.15 vdd t1 t1b} {M43 0.84 0.15 vdd t0 t0b}
    {M69 1.68 0.15 xa ia sqb} {M68 1.68 0.15 vdd sq xa} {M75 2 0.15 vdd sqb d}
    {gap 3.0}
    {M77 2 0.15 dummy sq vdd} {M72 1.68 0.15 xb sqb vdd} {M73 1.68 0.15 sq ib xb}
    {M45 0.84 0.15 t0r t0b vdd} {M41 0.84 0.15 t1r t1b vdd}
    {M37 1.68 0.15 t2r t2b vdd} {M33 3.36 0.15 t3r t3b vdd} {M29 6.72 0.15 t4r t4b vdd}
    {M4 0.84 0.15 calr calb vdd}
  } 0.79] \
  [list nfet_01v8 {
    {M62 0.42 0.15 vss outa ia} {M18 2 0.2 outa outb fa}
    {M13a 2 0.15 tail lat vss} {M13b 2 0.15 vss lat tail}
    {M19 2 0.2 fb outa outb} {M64 0.42 0.15 ib outb vss}
  }] \
  [list nfet_01v8_lvt {
    {M9 4 0.15 refn calb rn} {M11 4 0.15 rn calr vcm} {D1 3 0.5 vss vss vss}
    {M14a 3 0.5 fa inp tail} {M15a 3 0.5 fb inn tail} {M16a 3 0.5 fa rn tail} {M17a 3 0.5 fb rp tail}
    {M17b 3 0.5 tail rp fb} {M16b 3 0.5 tail rn fa} {M15b 3 0.5 tail inn fb} {M14b 3 0.5 tail inp fa}
    {D2 3 0.5 vss vss vss} {M7 4 0.15 vcm calr rp} {M5 4 0.15 rp calb refp}
  }] \
  [list pfet_01v8_lvt {
    {M78a 10 0.5 vdd fa vdd} {M78b 10 0.5 vdd fa vdd} {gap 1.3}
    {M10 8 0.35 refn calr rn} {M12 8 0.35 rn calb vcm} {M20 2 0.35 outa outb vdd}
    {M21 2 0.35 vdd outa outb} {M8 8 0.35 vcm calb rp} {M6 8 0.35 rp calr refp}
    {gap 1.3} {M79b 10 0.5 vdd fb vdd} {M79a 10 0.5 vdd fb vdd}
  }] \
  [list pfet_01v8 {
    {M24 3 0.15 fa lat vdd} {M22 1 0.15 outa lat vdd} {M63 0.84 0.15 vdd outa ia} {gap 1.58}
    {M65 0.84 0.15 ib outb vdd} {M23 1 0.15 vdd lat outb} {M25 3 0.15 vdd lat fb}
  }] \
  [list nfet_01v8 [concat [units 11 t4b fa] {{gap 3.0}} [units 11 t4r fb]]] \
  [list nfet_01v8 [concat [units 5 t4b fa] [units 6 t3b fa] {{gap 3.0}} [units 6 t3r fb] [units 5 t4r fb]]] \
  [list nfet_01v8 [concat [units 2 t3b fa] [units 4 t2b fa] [units 2 t1b fa] [units 1 t0b fa] \
      {{M57 0.84 0.15 vdd fa vdd} {M59 0.84 0.15 vdd fa vdd} {gap 3.0}
       {M58 0.84 0.15 calb fb calb} {M56 0.84 0.15 vss fb vss}} \
      [units 1 t0r fb] [units 2 t1r fb] [units 4 t2r fb] [units 2 t3r fb]]] \
]

# metal3 spines
# lat and the supplies run up the middle, and each trim line keeps its own spine from
# its driver to its capacitors
set columns {
  ia -17.2 cal -16.2 calb -15.2 t4b -14.2 t4 -13.2 t3b -12.2 t3 -11.2 vcm -11.2
  t2b -10.2 t2 -9.2 fa -9.2 t1b -8.2 t1 -7.2 rn -7.2 t0b -6.2 t0 -5.2 outa -5.2 refn -4.2
  sqb -3.2 d -2.2 vss -1.0 lat 0.0 vdd 1.0 dummy 2.2 tail 2.2 sq 3.2 refp 4.2 outb 5.2
  t0r 6.2 rp 7.2 t1r 8.2 fb 9.2 t2r 10.2 t3r 12.2 t4r 14.2 calr 15.2 ib 17.2
}

# nets of the two halves that share a track in every channel
set mirror {fa fb fb fa outa outb outb outa rn rp rp rn refn refp refp refn inp inn inn inp}

# ports in the schematic's order
set ports {inp inn refp refn vcm lat cal t4 t3 t2 t1 t0 d vdd vss}

source [file join [file dirname [info script]] rows.tcl]

# hold capacitors
# rn sits over the fa side and rp over the fb side. The bottom plates join the vss spine,
# and each gate spine climbs to its plate on metal4.
set cap [device cap_mim_m3_1 {w 14 l 14}]
set capy [expr {$top + 3.0 + 7.2}]
place $cap C17 -9.0 $capy
place $cap C16 9.0 $capy
rect metal3 -9.0 [expr {$capy - 7.2}] 9.0 [expr {$capy - 6.2}]
rect metal3 -1.15 $spine_top(vss) -0.85 [expr {$capy - 6.5}]
foreach net {rn rp} {
  set x [lindex $column($net) 0]
  set y $top
  rect metal3 [expr {$x - 0.15}] $spine_top($net) [expr {$x + 0.15}] $y
  stack $x $y metal3 metal4
  rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$capy - 5.0}]
}

# ports on the spines, or on their tracks
foreach net $ports {
  if {[info exists column($net)]} {
    set x [lindex $column($net) 0]
    pin $net metal3 [expr {$x - 0.15}] $spine_bottom($net) [expr {$x + 0.15}] [expr {$spine_bottom($net) + 0.3}]
  } else {
    foreach key [array names tracks *,$net] {
      lassign [split $key ,] c
      lassign $extent_of($key) a b
      set yt [track_y $c $net]
      pin $net metal2 $a [expr {$yt - 0.13}] [expr {$a + 0.3}] [expr {$yt + 0.13}]
      break
    }
  }
}

finish comparator
quit -noprompt
