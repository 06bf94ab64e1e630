file mkdir build
cd build
file delete -force lm_tia.mag
load lm_tia -force
snap internal

# DEVICE SIZES
# Transistors: total width as in the schematic, length, fingers, drain gate source body.
set mos {
  xm1      nfet_01v8_lvt 128   0.15 32  a       in      vss   vss
  xm3      nfet_01v8_lvt 4     0.15 1   out     in      vss   vss
  xms      nfet_01v8     20    0.15 4   in      settle  out   vss
  xmch     pfet_01v8     120   0.15 24  in      gch     vdd   vdd
  xmcp     pfet_01v8_lvt 80    0.35 8   vss     gp      sp    sp
  xmcn     nfet_01v8_lvt 40    0.5  4   vdd     gn      sn    vss
  xmpa     pfet_01v8_lvt 2     1    1   da      in      tp    tp
  xmpb     pfet_01v8_lvt 2.2   1    1   db      rep     tp    tp
  xm2      nfet_01v8_lvt 48    0.15 12  out     cas     a     vss
  xmp      pfet_01v8     200   0.5  40  a       pbf     vdd   vdd
  xm1r     nfet_01v8_lvt 4.2   0.15 1   ar      rep     vss   vss
  xm2r     nfet_01v8_lvt 1.5   0.15 1   rep     cas     ar    vss
  xmpr     pfet_01v8     6.25  0.5  1   ar      pbf     vdd   vdd
  xcrep    nfet_01v8     20    10   2   vss     rep     vss   vss
  xmb0     nfet_01v8     4     1    1   ib      ib      vss   vss
  xmb1     nfet_01v8     20    1    10  pb      ib      vss   vss
  xmb2     pfet_01v8     8     0.5  4   pb      pb      vdd   vdd
  xmb3     pfet_01v8     2     0.5  1   cas     pb      vdd   vdd
  xmb4     nfet_01v8_lvt 1     0.15 1   cas     cas     ncs   vss
  xcdc1    nfet_01v8     20    10   2   vss     cas     vss   vss
  xcdc2    pfet_01v8     40    10   4   vdd     pbf     vdd   vdd
  xmbp1    nfet_01v8     0.42  10   1   gp      ib      nbp1  vss
  xmbp2    nfet_01v8     0.42  10   1   nbp1    ib      nbp2  vss
  xmbp3    nfet_01v8     0.42  10   1   nbp2    ib      nbp3  vss
  xmbp4    nfet_01v8     0.42  10   1   nbp3    ib      nbp4  vss
  xmbp5    nfet_01v8     0.42  10   1   nbp4    ib      nbp5  vss
  xmbp6    nfet_01v8     0.42  10   1   nbp5    ib      nbp6  vss
  xmbp7    nfet_01v8     0.42  10   1   nbp6    ib      nbp7  vss
  xmbp8    nfet_01v8     0.42  10   1   nbp7    ib      nbp8  vss
  xmbp9    nfet_01v8     0.42  10   1   nbp8    ib      nbp9  vss
  xmbp10   nfet_01v8     0.42  10   1   nbp9    ib      nbp10 vss
  xmbp11   nfet_01v8     0.42  10   1   nbp10   ib      nbp11 vss
  xmbp12   nfet_01v8     0.42  10   1   nbp11   ib      vss   vss
  xmbn1    pfet_01v8     0.42  20   1   gn      pb      pbn1  vdd
  xmbn2    pfet_01v8     0.42  20   1   pbn1    pb      pbn2  vdd
  xmbn3    pfet_01v8     0.42  20   1   pbn2    pb      pbn3  vdd
  xmbn4    pfet_01v8     0.42  20   1   pbn3    pb      vdd   vdd
  xmdp     pfet_01v8_lvt 160   0.35 16  gp      gp      sp1   sp1
  xmdn     nfet_01v8_lvt 80    0.5  8   gn      gn      sn1   vss
  xmsi     nfet_01v8     0.5   0.15 1   settleb settle  vss   vss
  xmsip    pfet_01v8     1     0.15 1   settleb settle  vdd   vdd
  xmct     pfet_01v8     0.8   0.5  1   tc      pb      vdd   vdd
  xmcs     pfet_01v8     1     0.15 1   tp      settleb tc    vdd
  xmnb     nfet_01v8     1     4    1   db      db      vss   vss
  xmna     nfet_01v8     1     4    1   da      db      vss   vss
  xmdo     nfet_01v8     0.5   0.15 1   da      settleb vss   vss
  xmg      nfet_01v8     10    0.15 2   gch     da      gs    vss
  xmgs     nfet_01v8     56    1    14  gs      ib      vss   vss
  xmchd    pfet_01v8     4     0.15 1   gch     gch     vdd   vdd
  xmchoff  pfet_01v8     1     0.15 1   gch     settle  vdd   vdd
  xmla     nfet_01v8     4     1    1   levelgate ib    vss   vss
  xmlb     pfet_01v8_lvt 4     2    1   levelgate levelgate vdd vdd
  xmlc     pfet_01v8_lvt 4     2    1   level   levelgate vdd vdd
  xmtop    pfet_01v8     20    1    2   sink    level   top   top
  xmtb     nfet_01v8     1     1    1   sink    ib      vss   vss
  xmts     nfet_01v8     1     1    1   top     sink    vss   vss
  xmto     nfet_01v8     12    1    12  out     sinkf   vss   vss
  xmtr     nfet_01v8     0.42  1    1   rep     sinkf   vss   vss
  xmtf     pfet_01v8_lvt 0.42  20   1   sinkf   vss     sink  sink
  xcsink   nfet_01v8     20    10   1   vss     sinkf   vss   vss
}

# Resistors: strip width, total length, strips in series, ends, dummy strips beside them.
# Every strip adds its own contact resistance (390 Ohm at 0.69 um), so only the filter
# resistors are split.
set res {
  xrf   0p69  24.3  1  in   out  1
  xrsp  5p73  0.7   1  sp   in   0
  xrsn  5p73  1.05  1  sn   in   0
  xrl   2p85  8     1  vdd  out  1
  xrlr  0p69  62    1  vdd  rep  1
  xrb4  0p69  24    1  ncs  vss  1
  xrpf  0p69  80    4  pb   pbf  1
  xrdo  0p69  21.2  1  out  sp1  1
  xrdm  0p69  6.4   1  sp1  sn1  1
  xrdr  0p69  14.9  1  sn1  rep  1
  xrr   0p69  190   8  out  ref  1
  xrtop 0p69  20    1  vdd  top  1
  xrlevel 0p69 56   4  level vss 1
}

# MIM capacitors: side lengths, top plate, bottom plate.
set mim {
  xcr   32  32  ref  vss
  xccp  21  21  out  gp
  xccn  14  14  out  gn
}

foreach {name kind w l nf drain gate source body} $mos {
  set transistor($name) [list $kind $w $l $nf $drain $gate $source $body]
}
foreach {name type l count a b dummies} $res {
  set resistor($name) [list $type $l $count $a $b $dummies]
}
foreach {name w l top bottom} $mim {
  set capacitor($name) [list $w $l $top $bottom]
}

# Rows from the bottom. The first row holds every device on in, next to its pin.
set rows {
  {xmch xms xm3 xm1 xrf xrsp xrsn xmcn xmcp xmpa xmpb}
  {xm2 xmp xrl xm1r xm2r xmpr xcrep xmbp7 xmbp8 xmbp9 xmbp10 xmbp11 xmbp12}
  {xmb0 xmb1 xmb4 xrb4 xcdc1 xmb2 xmb3 xcdc2 xrpf xrlevel xmla xmlb xmlc}
  {xrdo xrdm xrdr xmbp1 xmbp2 xmbp3 xmbp4 xmbp5 xmbp6 xmdn xmdp}
  {xmsi xmdo xmnb xmna xmg xmgs xmsip xmct xmcs xmchd xmchoff xmbn1 xmbn2 xmbn3 xmbn4 xrr}
  {xcr xccp xccn xmto xrlr xrtop xmtop xmts xmtb xmtf xmtr xcsink}
}

# DRAWING HELPERS
# Coordinates are in um on the 5 nm grid.

proc q {v} {
  return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
  box [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
  paint $layer
}

# Both metals overhang a via1 above and below, along the wires that meet it.
proc via1 {x y} {
  box [q [expr {$x - 0.13}]] [q [expr {$y - 0.13}]] [q [expr {$x + 0.13}]] [q [expr {$y + 0.13}]]
  paint via1
  box [q [expr {$x - 0.13}]] [q [expr {$y - 0.18}]] [q [expr {$x + 0.13}]] [q [expr {$y + 0.18}]]
  paint metal1
  paint metal2
}

proc via2 {x y} {
  box [q [expr {$x - 0.14}]] [q [expr {$y - 0.14}]] [q [expr {$x + 0.14}]] [q [expr {$y + 0.14}]]
  sky130::via2_draw
}

proc via3 {x y} {
  box [q [expr {$x - 0.16}]] [q [expr {$y - 0.16}]] [q [expr {$x + 0.16}]] [q [expr {$y + 0.16}]]
  sky130::via3_draw
}

proc shift {name dx dy} {
  select cell $name
  if {$dx >= 0} {move e [q $dx]} else {move w [q [expr {-$dx}]]}
  if {$dy >= 0} {move n [q $dy]} else {move s [q [expr {-$dy}]]}
  select clear
}

# The generators centre a device on its origin and put its bounding box at the box.
proc generate {kind name params cx cy} {
  set p [sky130::sky130_fd_pr__${kind}_defaults]
  foreach {key value} $params {dict set p $key $value}
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
  load [instance list celldef $name]
  select top cell
  set inner [box values]
  load lm_tia
  select cell $name
  set outer [box values]
  shift $name [expr {$cx - ([lindex $outer 0] - [lindex $inner 0]) / 200.0}] [expr {$cy - ([lindex $outer 1] - [lindex $inner 1]) / 200.0}]
}

# TERMINALS
# Every terminal drops to its net's met3 track in the channel under its row: diffusion
# columns and resistor heads on met2, gate spines and tap stubs on met1.

proc pin {net x y layer} {
  lappend ::pins($::row,$net) [list $x $y $layer]
}

proc strip {kind x0 x1 y {metal 1}} {
  if {$kind eq "p"} {
    set diffusion psubstratepdiff
    set contact psubstratepcontact
  } else {
    set diffusion nsubstratendiff
    set contact nsubstratencontact
  }
  rect $diffusion [expr {$x0 - 0.3}] [expr {$y - 0.3}] [expr {$x1 + 0.3}] [expr {$y + 0.3}]
  rect locali $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
  rect $contact [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
  if {$metal} {
    rect metal1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect viali [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
  }
}

# Vertical strip on the same layers.
proc column {kind x y0 y1} {
  if {$kind eq "p"} {
    set diffusion psubstratepdiff
    set contact psubstratepcontact
  } else {
    set diffusion nsubstratendiff
    set contact nsubstratencontact
  }
  rect $diffusion [expr {$x - 0.3}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]
  rect locali [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
  rect metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
  rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.5}] [expr {$x + 0.085}] [expr {$y1 - 0.5}]
  rect viali [expr {$x - 0.085}] [expr {$y0 + 0.5}] [expr {$x + 0.085}] [expr {$y1 - 0.5}]
}

proc pitch {l} {
  return [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
}

proc mos_width {name} {
  lassign $::transistor($name) kind w l nf
  return [expr {$nf * [pitch $l] + 1.74}]
}

# A transistor with its gate bars, gate spine on the right and own tap strip on top.
proc place_mos {name x0 base} {
  lassign $::transistor($name) kind w l nf drain gate source body
  set finger [expr {double($w) / $nf}]
  set step [pitch $l]
  set cx [expr {$x0 + [mos_width $name] / 2.0}]
  set cy [expr {$base + $finger / 2.0}]
  generate $kind $name [list w $finger l $l nf $nf guard 0] $cx $cy

  set first [expr {$cx - $nf * $step / 2.0}]
  for {set i 0} {$i <= $nf} {incr i} {
    set x [expr {$first + $i * $step}]
    via1 $x $cy
    pin [expr {$i % 2 ? $drain : $source}] $x $cy metal2
  }

  set left [expr {$first - 0.565}]
  set spine [expr {$first + $nf * $step + 0.565}]
  set top [expr {$cy + $finger / 2.0}]
  set bottom [expr {$cy - $finger / 2.0}]
  rect metal1 [expr {$first - 0.115}] [expr {$top + 0.16}] [expr {$spine + 0.15}] [expr {$top + 0.45}]
  rect metal1 [expr {$first - 0.115}] [expr {$bottom - 0.45}] [expr {$spine + 0.15}] [expr {$bottom - 0.16}]
  pin $gate $spine [expr {$top + 0.45}] metal1

  set tap [expr {$top + 1.45}]
  if {[string match pfet* $kind]} {
    strip n $left $spine $tap
    lappend ::wells($::row) [list [expr {$left - 0.8}] [expr {$spine + 0.8}]]
  } else {
    strip p $left $spine $tap
  }
  pin $body $left $tap metal1
  return [expr {$tap + 0.5}]
}

proc res_pitch {type} {
  return [expr {[string map {p .} $type] + 1.31}]
}

proc res_width {name} {
  lassign $::resistor($name) type l count a b dummies
  return [expr {($count + 2 * $dummies) * [res_pitch $type] + 0.6}]
}

# Strips in series, joined head to head, between dummy strips whose heads both go to vss.
proc place_res {name x0 base} {
  lassign $::resistor($name) type l count a b dummies
  set segment [expr {double($l) / $count}]
  set step [res_pitch $type]
  set cy [expr {$base + $segment / 2.0 + 1.63}]
  set low [expr {$cy - $segment / 2.0 - 1.05}]
  set high [expr {$cy + $segment / 2.0 + 1.05}]
  set total [expr {$count + 2 * $dummies}]
  set half [expr {[string map {p .} $type] / 2.0 - 0.05}]
  for {set i 0} {$i < $total} {incr i} {
    set x [expr {$x0 + ($i + 0.5) * $step}]
    generate res_high_po_$type ${name}_$i [list l $segment guard 0 lmin 0.3] $x $cy
    set strips($i) $x
  }

  if {$dummies} {
    foreach i [list 0 [expr {$total - 1}]] {
      via1 $strips($i) $low
      pin vss $strips($i) $low metal2
      rect metal1 [expr {$strips($i) - $half}] $low [expr {$strips($i) - $half + 0.3}] $high
    }
  }

  set first $dummies
  set last [expr {$first + $count - 1}]
  for {set i $first} {$i < $last} {incr i} {
    set y [expr {($i - $first) % 2 ? $low : $high}]
    rect metal1 $strips($i) [expr {$y - 0.4}] $strips([expr {$i + 1}]) [expr {$y + 0.4}]
  }
  via1 $strips($first) $low
  pin $a $strips($first) $low metal2
  if {$count % 2} {
    set x [expr {$strips($last) + $half + 0.6}]
    via1 $strips($last) $high
    rect metal2 [expr {$strips($last) - 0.13}] [expr {$high - 0.13}] [expr {$x + 0.13}] [expr {$high + 0.13}]
    pin $b $x $high metal2
  } else {
    via1 $strips($last) $low
    pin $b $strips($last) $low metal2
  }
  return [expr {$high + 1.2}]
}

proc mim_width {name} {
  lassign $::capacitor($name) w l
  return [expr {$w + 2.5}]
}

# The plates reach the channel on met4 tabs under the capacitor.
proc place_mim {name x0 base} {
  lassign $::capacitor($name) w l top bottom
  set cx [expr {$x0 + $w / 2.0 + 0.5}]
  set cy [expr {$base + 2.0 + $l / 2.0}]
  generate cap_mim_m3_1 $name [list w $w l $l wmax $w lmax $l] $cx $cy
  set y [expr {$base - 0.2}]
  set plate [expr {$cy - $l / 2.0}]
  set x [expr {$cx - $w / 2.0 + 1.0}]
  rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$plate + 1.0}]
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
  via3 $x $y
  via2 $x $y
  pin $top $x $y metal2
  set x [expr {$cx + $w / 2.0 + 0.67}]
  rect metal4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] [expr {$plate + 1.0}]
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
  via3 $x $y
  via2 $x $y
  pin $bottom $x $y metal2
  return [expr {$cy + $l / 2.0 + 1.0}]
}

proc kind {name} {
  if {[info exists ::resistor($name)]} {return res}
  if {[info exists ::capacitor($name)]} {return mim}
  lassign $::transistor($name) kind w l nf drain gate source body
  if {[string match pfet* $kind]} {return p$body}
  return n
}

# PLACEMENT
# Devices sit on one base line a row, left to right; a change of well or kind gets a wider gap.

set riser_x0 1.0
set riser_step 1.0
set track_step 0.8
set channel_bottom 1.0

# Nets of each row; those in more than one row, and the ports, get a met4 riser at the left.
set row 0
foreach names $rows {
  set nets {}
  foreach name $names {
    switch [kind $name] {
      res {lassign $resistor($name) type l count a b dummies; lappend nets $a $b; if {$dummies} {lappend nets vss}}
      mim {lassign $capacitor($name) w l top bottom; lappend nets $top $bottom}
      default {lassign $transistor($name) kind w l nf drain gate source body; lappend nets $drain $gate $source $body}
    }
  }
  set row_nets($row) [lsort -unique $nets]
  foreach net $row_nets($row) {lappend rows_of($net) $row}
  incr row
}

set riser_nets {}
foreach net [lsort [array names rows_of]] {
  if {[llength $rows_of($net)] > 1 || $net in {vdd vss out ref settle ib}} {
    lappend riser_nets $net
  }
}
set riser_nets [concat [lsearch -all -inline $riser_nets vss] [lsearch -all -inline $riser_nets vdd] [lsearch -all -inline -not -regexp $riser_nets {^vss$|^vdd$}]]
set index 0
foreach net $riser_nets {
  set riser($net) [expr {$riser_x0 + $index * $riser_step}]
  incr index
}
set x_start [expr {$riser_x0 + $index * $riser_step + 4.0}]

set row 0
foreach names $rows {
  set base [expr {$channel_bottom + ([llength $row_nets($row)] + ("in" in $row_nets($row))) * $track_step + 1.5}]
  set row_base($row) $base
  set row_channel($row) $channel_bottom

  set x $x_start
  set previous ""
  set height $base
  foreach name $names {
    set class [kind $name]
    if {$previous ne ""} {
      set x [expr {$x + ($class eq $previous && $class ni {res mim} ? 0.6 : 2.6)}]
    }
    switch -glob $class {
      res {set top [place_res $name $x $base]; set x [expr {$x + [res_width $name]}]}
      mim {set top [place_mim $name $x $base]; set x [expr {$x + [mim_width $name]}]}
      default {set top [place_mos $name $x $base]; set x [expr {$x + [mos_width $name]}]}
    }
    set height [expr {max($height, $top)}]
    set previous $class
  }
  set row_end($row) $x
  set row_top($row) [expr {$height + 0.3}]
  set channel_bottom [expr {$height + 0.8}]

  # Guard ring about the input row. Its lower and upper sides stay on li, because every
  # terminal of the row crosses the lower side on met1 or met2 on its way to the channel.
  if {$row == 0} {
    set x0 [expr {$x_start - 1.5}]
    set x1 [expr {$x + 1.5}]
    set y0 [expr {$base - 1.4}]
    set y1 [expr {$row_top($row) + 0.6}]
    strip p $x0 $x1 $y0 0
    strip p $x0 $x1 $y1 0
    column p $x0 $y0 $y1
    column p $x1 $y0 $y1
    pin vss $x0 $y0 metal1
    set channel_bottom [expr {$y1 + 0.7}]
  }
  incr row
}
set width [tcl::mathfunc::max {*}[lmap r [array names row_end] {set row_end($r)}]]

# WELLS
# Every well spans its whole row, so that wells on one net merge without notches.
foreach r [array names wells] {
  foreach b $wells($r) {
    lassign $b x0 x1
    rect nwell $x0 [expr {$row_base($r) - 0.6}] $x1 $row_top($r)
  }
}

# CHANNELS
# One met3 track a net under each row, ordered by the mean position of its terminals. The
# track of in runs nearest the devices, one slot clear of the others, to keep its load low.

for {set r 0} {$r < [llength $rows]} {incr r} {
  set order {}
  foreach net $row_nets($r) {
    set sum 0.0
    foreach p $pins($r,$net) {set sum [expr {$sum + [lindex $p 0]}]}
    lappend order [list $net [expr {$net eq "in" ? 1e9 : $sum / [llength $pins($r,$net)]}]]
  }
  set y [expr {$row_channel($r) + 0.5}]
  foreach item [lsort -real -index 1 $order] {
    set net [lindex $item 0]
    if {$net eq "in"} {set y [expr {$y + $track_step}]}
    set xs {}
    foreach p $pins($r,$net) {
      lassign $p x top layer
      lappend xs $x
      if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.14}] [expr {$x + 0.13}] $top
        via2 $x $y
      } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.14}] [expr {$x + 0.15}] $top
        via1 $x $y
        via2 $x $y
      }
    }
    if {[info exists riser($net)]} {
      lappend xs $riser($net)
      via3 $riser($net) $y
      lappend riser_y($net) $y
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    set track($r,$net) $y
    set y [expr {$y + $track_step}]
  }
}

set height $channel_bottom
foreach net $riser_nets {
  set x $riser($net)
  rect metal4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$riser_y($net)] - 0.2}] [expr {$x + 0.2}] [expr {$height + 1.0}]
}

# PORTS
proc port_label {name layer x0 y0 x1 y1 index} {
  box [q $x0] [q $y0] [q $x1] [q $y1]
  label $name c $layer
  port make $index
}

set index 1
foreach net {vdd vss in out ref settle ib} {
  if {[info exists riser($net)]} {
    set x $riser($net)
    port_label $net metal4 [expr {$x - 0.2}] $height [expr {$x + 0.2}] [expr {$height + 1.0}] $index
  } else {
    set y $track(0,$net)
    set x [lindex [lindex $pins(0,$net) 0] 0]
    port_label $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
  }
  incr index
}

# CHECK AND WRITE
select top cell
puts "size_um = [expr {$width + 1.0}] x [expr {$height + 1.0}]"
puts "risers = [llength $riser_nets]"
drc catchup
puts "drc_errors = [drc list count total]"
foreach {why boxes} [drc listall why] {
  foreach b $boxes {
    puts "$why at [lmap v $b {expr {$v / 200.0}}]"
  }
}
writeall force
gds write lm_tia.gds
quit -noprompt
