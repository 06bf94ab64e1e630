file mkdir build
cd build
file delete -force lm_pa1.mag
load lm_pa1 -force
snap internal

# DRAWING HELPERS
# Every coordinate is in um and is rounded to the 5 nm grid.

proc q {v} {
  return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
  box [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
  paint $layer
}

proc via1 {x y} {
  box [q [expr {$x - 0.13}]] [q [expr {$y - 0.13}]] [q [expr {$x + 0.13}]] [q [expr {$y + 0.13}]]
  sky130::via1_draw
}

proc via2 {x y} {
  box [q [expr {$x - 0.14}]] [q [expr {$y - 0.14}]] [q [expr {$x + 0.14}]] [q [expr {$y + 0.14}]]
  sky130::via2_draw
}

proc via3 {x y} {
  box [q [expr {$x - 0.16}]] [q [expr {$y - 0.16}]] [q [expr {$x + 0.16}]] [q [expr {$y + 0.16}]]
  sky130::via3_draw
}

proc stack {x y} {
  via1 $x $y
  via2 $x $y
}

proc track {x0 x1 y} {
  rect metal2 $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
}

proc riser {layer x y0 y1} {
  rect $layer [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# DEVICES
# A device is placed by the centre of its diffusion. Its gate is contacted at both ends.

proc shift {name dx dy} {
  select cell $name
  if {$dx >= 0} {move e [q $dx]} else {move w [q [expr {-$dx}]]}
  if {$dy >= 0} {move n [q $dy]} else {move s [q [expr {-$dy}]]}
  select clear
}

# Resistors and capacitors are placed by the centre of their bounding box.
proc centre {name cx cy} {
  select cell $name
  set b [box values]
  shift $name [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 400.0}] [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 400.0}]
}

proc fet {name kind cx cy w l nf} {
  set p [sky130::sky130_fd_pr__${kind}_defaults]
  dict set p w $w
  dict set p l $l
  dict set p nf $nf
  dict set p guard 0
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p

  # The generator puts the bounding box at the box, so the device is moved by its own origin.
  load [instance list celldef $name]
  select top cell
  set inner [box values]
  load lm_pa1
  select cell $name
  set outer [box values]
  shift $name [expr {$cx - ([lindex $outer 0] - [lindex $inner 0]) / 200.0}] [expr {$cy - ([lindex $outer 1] - [lindex $inner 1]) / 200.0}]

  set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
  set ::device($name) [list $cx $cy $w $nf $pitch]
}

proc col {name i} {
  lassign $::device($name) cx cy w nf pitch
  return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}

proc tie {name i y} {
  via1 [col $name $i] $y
}

# Gate bars above and below the diffusion, joined by a spine on one side; returns the spine's x.
proc gate {name side} {
  lassign $::device($name) cx cy w nf
  set x0 [expr {[col $name 0] - 0.115}]
  set x1 [expr {[col $name $nf] + 0.115}]
  if {$side eq "left"} {
    set spine [expr {$x0 - 0.45}]
    set x0 [expr {$spine - 0.15}]
  } else {
    set spine [expr {$x1 + 0.45}]
    set x1 [expr {$spine + 0.15}]
  }
  bars $name $x0 $x1
  rect metal1 [expr {$spine - 0.15}] [expr {$cy - $w / 2.0 - 0.45}] [expr {$spine + 0.15}] [expr {$cy + $w / 2.0 + 0.45}]
  return $spine
}

proc bars {name x0 x1} {
  lassign $::device($name) cx cy w
  rect metal1 $x0 [expr {$cy + $w / 2.0 + 0.16}] $x1 [expr {$cy + $w / 2.0 + 0.45}]
  rect metal1 $x0 [expr {$cy - $w / 2.0 - 0.45}] $x1 [expr {$cy - $w / 2.0 - 0.16}]
}

# Dummies have gate, drain and source on one met1 plate.
proc plate {name {x0 ""} {x1 ""}} {
  lassign $::device($name) cx cy w nf
  if {$x0 eq ""} {set x0 [expr {[col $name 0] - 0.115}]}
  if {$x1 eq ""} {set x1 [expr {[col $name $nf] + 0.115}]}
  rect metal1 $x0 [expr {$cy - $w / 2.0 - 0.45}] $x1 [expr {$cy + $w / 2.0 + 0.45}]
}

# TAPS AND RINGS

proc strip {kind x0 y0 x1 y1} {
  if {$kind eq "p"} {
    set diffusion psubstratepdiff
    set contact psubstratepcontact
  } else {
    set diffusion nsubstratendiff
    set contact nsubstratencontact
  }
  if {$x1 - $x0 > $y1 - $y0} {
    set y [expr {($y0 + $y1) / 2.0}]
    rect $diffusion [expr {$x0 - 0.3}] [expr {$y - 0.3}] [expr {$x1 + 0.3}] [expr {$y + 0.3}]
    rect locali $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect metal1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect $contact [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
    rect viali [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
  } else {
    set x [expr {($x0 + $x1) / 2.0}]
    rect $diffusion [expr {$x - 0.3}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]
    rect locali [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    rect metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.5}] [expr {$x + 0.085}] [expr {$y1 - 0.5}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.5}] [expr {$x + 0.085}] [expr {$y1 - 0.5}]
  }
}

proc ring {kind x0 y0 x1 y1} {
  strip $kind $x0 $y0 $x1 $y0
  strip $kind $x0 $y1 $x1 $y1
  strip $kind $x0 $y0 $x0 $y1
  strip $kind $x1 $y0 $x1 $y1
}

# TAIL AND BIAS DIODE
# Two rows of 60 fingers. Sources and drains reach alternate met2 tracks over the rows.

set tail_rows {7.0 18.7}
set tail_tracks {-4.2 vss -3.0 tail -1.8 vss -0.6 tail 0.6 vss 1.8 tail 3.0 vss 4.2 tail}
set tail_risers {44.0 46.5 50.0 52.5}
ring p 0.6 0.6 84.6 25.0

fet xtail_a nfet_01v8 44.9 7.0 10 1 60
fet xtail_b nfet_01v8 44.9 18.7 10 1 60
fet xdiode nfet_01v8 3.0 7.0 10 1 2

set ib_spine [gate xtail_a left]
gate xtail_b left
rect metal1 [expr {$ib_spine - 0.15}] 1.55 [expr {$ib_spine + 0.15}] 24.15
bars xdiode [expr {[col xdiode 0] - 0.115}] $ib_spine

foreach name {xtail_a xtail_b} cy $tail_rows {
  foreach {offset net} $tail_tracks {
    set y [expr {$cy + $offset}]
    if {$net eq "vss"} {
      track 0.6 84.6 $y
      via1 0.6 $y
      via1 84.6 $y
      for {set i 0} {$i <= 60} {incr i 2} {tie $name $i $y}
    } else {
      track 6.0 83.8 $y
      for {set i 1} {$i < 60} {incr i 2} {tie $name $i $y}
      foreach x $tail_risers {via2 $x $y}
    }
  }
}
foreach {offset net} $tail_tracks {
  set y [expr {7.0 + $offset}]
  if {$net eq "vss"} {
    tie xdiode 0 $y
    tie xdiode 2 $y
  } else {
    track [col xdiode 1] [expr {$ib_spine + 0.13}] $y
    tie xdiode 1 $y
    via1 $ib_spine $y
  }
}

# TRIM DAC UNITS
# Four rows of eight units between dummy rows and dummy columns. Each bit's units are placed
# point-symmetric about the array's centre (h is the half step).

set unit_rows {31.9 36.3 40.7 45.1}
set unit_columns {4.8 7.2 9.6 12.0 14.4 16.8 19.2 21.6}
set unit_pattern {
  {4 3 4 1 h 4 3 4}
  {3 4 2 4 4 2 4 3}
  {3 4 2 4 4 2 4 3}
  {4 3 4 0 1 4 3 4}
}
set sink_x {0 -1.0 1 -1.8 2 -2.6 3 -3.4 4 -4.2 h -5.0}
ring p 0.6 25.0 25.6 52.0

set dummy 0
foreach cy {27.5 49.5} {
  foreach cx [concat 2.2 $unit_columns 24.0] {
    fet dummy[incr dummy] nfet_01v8 $cx $cy 2.81 1 1
  }
  rect metal1 0.6 [expr {$cy - 1.855}] 25.6 [expr {$cy + 1.855}]
}
rect metal1 0.6 25.0 25.6 27.5
rect metal1 0.6 49.5 25.6 52.0

array set units {}
foreach cy $unit_rows bits $unit_pattern {
  fet dummy[incr dummy] nfet_01v8 2.2 $cy 2.81 1 1
  plate dummy$dummy 0.6
  fet dummy[incr dummy] nfet_01v8 24.0 $cy 2.81 1 1
  plate dummy$dummy "" 25.6

  set sinks [lsort -unique $bits]
  set y [expr {$cy - 1.12}]
  track 0.6 22.4 $y
  via1 0.6 $y
  foreach sink $sinks {
    set y [expr {$y + 0.56}]
    set sink_y($sink,$cy) $y
    track [dict get $sink_x $sink] 22.4 $y
  }

  foreach cx $unit_columns bit $bits {
    set name xunit${bit}_[incr units($bit)]
    fet $name nfet_01v8 $cx $cy 2.81 1 1
    tie $name 0 [expr {$cy - 1.12}]
    tie $name 1 $sink_y($bit,$cy)
  }
  rect metal1 3.3 [expr {$cy + 1.565}] 22.36 [expr {$cy + 1.855}]
  rect metal1 3.3 [expr {$cy - 1.855}] 22.36 [expr {$cy - 1.565}]
}
rect metal1 3.3 30.045 3.6 46.955

# The bias line reaches the units on met3, past the ring between the two arrays.
stack $ib_spine 24.0
riser metal3 $ib_spine 24.0 30.19
stack $ib_spine 30.19

# INPUT PAIR
# Common centroid in two rows (A B over B A) with a dummy at each end, in a p-well of its own
# inside deep n-well. The well ring is the tail.

set pair_rows {35.25 47.15}
set pair_tracks {-4.2 tail -3.0 outn -1.8 tail -0.6 outp 0.6 tail 1.8 outn 3.0 tail 4.2 outp}
set out_x {outp 59.5 outn 60.3}
set pair_order {{xinp_a xinn_a} {xinn_b xinp_b}}
set gate_x {xinp_a 38.4 xinn_a 57.5 xinn_b 39.2 xinp_b 58.3}

rect dnwell 38.0 27.0 58.7 55.4
rect nwell 37.6 26.6 39.03 55.8
rect nwell 57.67 26.6 59.1 55.8
rect nwell 37.6 26.6 59.1 28.03
rect nwell 37.6 54.37 59.1 55.8
ring n 38.315 27.315 58.385 55.085
ring p 40.0 29.0 56.7 53.4

foreach cy $pair_rows pair $pair_order {
  lassign $pair left right
  fet ${left}_dummy nfet_01v8_lvt 41.3 $cy 10 0.2 2
  fet $left nfet_01v8_lvt 45.4 $cy 10 0.2 10
  fet $right nfet_01v8_lvt 51.5 $cy 10 0.2 10
  fet ${right}_dummy nfet_01v8_lvt 55.45 $cy 10 0.2 2
  plate ${left}_dummy 40.0
  plate ${right}_dummy "" 56.7

  foreach {offset net} $pair_tracks {
    set y [expr {$cy + $offset}]
    if {$net eq "tail"} {
      track 40.0 56.7 $y
      via1 40.0 $y
      via1 56.7 $y
      foreach name [list $left $right] {
        for {set i 0} {$i <= 10} {incr i 2} {tie $name $i $y}
      }
      foreach x $tail_risers {via2 $x $y}
    } else {
      set x [dict get $out_x $net]
      track 42.8 [expr {$x + 0.2}] $y
      via2 $x $y
      foreach name [list $left $right] {
        if {[string match xinp* $name] == ($net eq "outn")} {
          for {set i 1} {$i < 10} {incr i 2} {tie $name $i $y}
        }
      }
    }
  }

  # Gate stubs run on met2 at the level of the upper bars, out to the straps.
  set y [expr {$cy + 5.305}]
  foreach name [list $left $right] side {left right} {
    set spine [gate $name $side]
    set x [dict get $gate_x $name]
    track $x $spine $y
    via1 $spine $y
    via2 $x $y
  }
}
foreach x $tail_risers {
  riser metal3 $x 2.8 50.5
}

# Straps on met3 and joins on met4: inp over the top, inn under the bottom.
riser metal3 38.4 40.555 55.5
riser metal3 58.3 52.455 55.5
rect metal4 38.2 55.2 58.5 55.8
via3 38.4 55.5
via3 58.3 55.5
riser metal3 39.2 27.0 52.455
riser metal3 57.5 27.0 40.555
rect metal4 39.0 26.7 57.7 27.3
via3 39.2 27.0
via3 57.5 27.0

# STEERING PAIRS AND CODE INVERTERS
# One row a bit. code_k arrives on met2 at the level of the lower gate bars, code_k_bar at
# the level of the upper bars, and each steering gate takes the line of its net.

set steer_rows {
  4 16 code4 code4_bar
  3 8 code3 code3_bar
  2 4 code2 code2_bar
  1 2 code1 code1_bar
  0 1 code0 code0_bar
}
ring p 0.6 52.0 27.3 68.05
rect nwell 28.3 52.4 32.3 68.2
strip n 31.5 52.9 31.5 67.6

proc steer {name cx cy nf side net} {
  fet $name nfet_01v8 $cx $cy 1 0.15 $nf
  set spine [gate $name $side]
  if {[string match *_bar $net]} {
    via1 $spine [expr {$cy + 0.8}]
  } elseif {[string match code* $net]} {
    via1 $spine [expr {$cy - 0.8}]
  }
  return $spine
}

# Half step: always steered into outp, gate on vdd.
set cy 53.8
steer xsteerhalf 15.44 $cy 1 right vdd
track [dict get $sink_x h] 15.4 [expr {$cy - 0.27}]
tie xsteerhalf 0 [expr {$cy - 0.27}]
track 15.0 24.7 [expr {$cy + 0.27}]
tie xsteerhalf 1 [expr {$cy + 0.27}]
via2 24.5 [expr {$cy + 0.27}]
via1 [expr {[col xsteerhalf 1] + 0.565}] [expr {$cy - 0.8}]
track [expr {[col xsteerhalf 1] + 0.565}] 31.5 [expr {$cy - 0.8}]
via1 31.5 [expr {$cy - 0.8}]

set cy 56.3
set rows {}
foreach {bit nf n_gate p_gate} $steer_rows {
  set rows [linsert $rows 0 [list $bit $nf $n_gate $p_gate]]
}
foreach row $rows {
  lassign $row bit nf n_gate p_gate
  set n_spine [steer xsteern$bit [expr {14.0 - $nf * 0.24}] $cy $nf left $n_gate]
  steer xsteerp$bit [expr {15.2 + $nf * 0.24}] $cy $nf right $p_gate

  set low [expr {$cy - 0.27}]
  set high [expr {$cy + 0.27}]
  track [dict get $sink_x $bit] [expr {[col xsteerp$bit $nf] + 0.2}] $low
  track 4.8 [expr {[col xsteern$bit $nf] + 0.2}] $high
  track [expr {[col xsteerp$bit 0] - 0.2}] 24.7 $high
  via2 4.8 $high
  via2 24.5 $high
  for {set i 0} {$i <= $nf} {incr i} {
    if {$i % 2 == 0} {
      tie xsteern$bit $i $low
      tie xsteerp$bit $i $low
    } else {
      tie xsteern$bit $i $high
      tie xsteerp$bit $i $high
    }
  }

  # Inverter: nfet inside the ring, pfet in the n-well beside it.
  fet xinvn$bit nfet_01v8 26.0 $cy 0.5 0.15 1
  fet xinvp$bit pfet_01v8 30.0 $cy 1 0.15 1
  rect metal1 [col xinvn$bit 1] [expr {$cy - 0.13}] 27.3 [expr {$cy + 0.13}]
  rect metal1 [col xinvp$bit 1] [expr {$cy - 0.13}] 31.5 [expr {$cy + 0.13}]
  tie xinvn$bit 0 $cy
  tie xinvp$bit 0 $cy
  track [col xinvn$bit 0] [col xinvp$bit 0] $cy
  rect metal2 28.32 $cy 28.68 [expr {$cy + 0.8}]
  track [expr {$n_spine - 0.15}] 28.68 [expr {$cy + 0.8}]
  rect metal1 25.855 [expr {$cy - 0.98}] 26.145 [expr {$cy - 0.41}]
  rect metal1 29.855 [expr {$cy - 0.98}] 30.145 [expr {$cy - 0.7}]
  rect metal1 25.855 [expr {$cy + 0.41}] 26.145 [expr {$cy + 0.75}]
  rect metal1 29.855 [expr {$cy + 0.7}] 30.145 [expr {$cy + 1.0}]
  via1 26.0 [expr {$cy - 0.8}]
  via1 30.0 [expr {$cy - 0.8}]
  track -6.5 30.13 [expr {$cy - 0.8}]
  set code_y($bit) [expr {$cy - 0.8}]
  set steer_y($bit) $low

  set cy [expr {$cy + 2.5}]
}
set steer_y(h) [expr {53.8 - 0.27}]

# Sinks run on met3 beside the arrays, from the units up to the steering pairs.
foreach {sink x} $sink_x {
  set ys [list $steer_y($sink)]
  foreach cy $unit_rows {
    if {[info exists sink_y($sink,$cy)]} {lappend ys $sink_y($sink,$cy)}
  }
  foreach y $ys {via2 $x $y}
  riser metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# LOADS AND BAND-LIMIT CAPACITOR
# Ten strips, the outer two shorted as dummies; outp and outn strips in the order p n n p p n n p.

set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 5.95
dict set p nx 10
dict set p guard 0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xload {*}$p
centre xload 50.0 63.0

ring p 40.0 57.0 60.0 69.0
rect metal1 [expr {50.0 - 4.5 * 1.89 - 0.655}] 66.5 [expr {50.0 + 4.5 * 1.89 + 0.655}] 68.025
foreach i {0 9} {
  set x [expr {50.0 + ($i - 4.5) * 1.89}]
  rect metal1 [expr {$x - 0.655}] 57.975 [expr {$x + 0.655}] 68.025
}
foreach i {1 2 3 4 5 6 7 8} net {outp outn outn outp outp outn outn outp} {
  set x [expr {50.0 + ($i - 4.5) * 1.89}]
  if {$net eq "outp"} {via1 $x 59.5} else {via1 $x 58.6}
}
track [expr {50.0 - 3.5 * 1.89 - 0.3}] 59.7 59.5
track [expr {50.0 - 3.5 * 1.89 - 0.3}] 60.5 58.6
via2 59.5 59.5
via2 60.3 58.6

set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 6
dict set p l 6
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xband1 {*}$p
centre xband1 66.5 62.0
rect metal4 63.3 64.0 68.2 70.3
rect metal3 60.1 60.5 63.2 63.5

# OUTPUTS
riser metal3 59.5 [expr {35.25 - 3.0}] 70.0
riser metal3 60.3 [expr {35.25 - 4.2}] 71.5
riser metal3 24.5 53.8 70.0
riser metal3 4.8 56.3 71.5
rect metal4 24.2 69.7 68.2 70.3
rect metal4 4.5 71.2 60.6 71.8
via3 59.5 70.0
via3 24.5 70.0
via3 60.3 71.5
via3 4.8 71.5

# SUPPLIES
# vdd: the deep n-well ring, the load tops and the inverter well, joined on met3 at the top.
stack 48.0 55.085
riser metal3 48.0 55.085 67.3
stack 48.0 67.3
stack 50.0 67.3
riser metal3 50.0 67.3 74.2
stack 31.5 67.5
riser metal3 31.5 67.5 74.2
rect metal3 31.3 73.8 50.2 74.4

# vss: the load ring reaches the tail ring on met3.
rect metal1 60.0 56.8 61.7 57.2
stack 61.5 57.0
riser metal3 61.5 25.0 57.0
stack 61.5 25.0

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
  box [q $x0] [q $y0] [q $x1] [q $y1]
  label $name c $layer
  port make $index
}
pin vdd metal3 40.0 73.8 41.0 74.4 1
pin vss metal1 40.0 0.4 41.0 0.8 2
pin inp metal3 38.2 45.0 38.6 46.0 3
pin inn metal3 39.0 30.0 39.4 31.0 4
pin outp metal4 64.0 69.7 65.0 70.3 5
pin outn metal4 10.0 71.2 11.0 71.8 6
foreach bit {4 3 2 1 0} index {7 8 9 10 11} {
  pin code$bit metal2 -6.5 [expr {$code_y($bit) - 0.18}] -5.5 [expr {$code_y($bit) + 0.18}] $index
}
pin ib metal3 [expr {$ib_spine - 0.2}] 26.0 [expr {$ib_spine + 0.2}] 27.0 12

# CHECK AND WRITE
select top cell
drc catchup
puts "drc_errors = [drc list count total]"
foreach {why boxes} [drc listall why] {
  foreach b $boxes {
    puts "$why at [lmap v $b {expr {$v / 200.0}}]"
  }
}
writeall force
gds write lm_pa1.gds
quit -noprompt
