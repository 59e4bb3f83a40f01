# paisa_bias layout: beta multiplier with start-up, bias mirrors, V/I with its RH string and IHYST copies

# devices: W per finger (as the generators take it), L, fingers, drain gate source; a device's
# fingers are shared out evenly over its pieces in a row
array set mos {
  MP1  {pfet_01v8_lvt 2    2   2 VP     VP    VDD}
  MP2  {pfet_01v8_lvt 2    2   2 VN     VP    VDD}
  MO1  {pfet_01v8_lvt 2    2   3 IOTA1  VP    VDD}
  MO2  {pfet_01v8_lvt 2    2   3 IOTA2  VP    VDD}
  MO3  {pfet_01v8_lvt 2    2   2 ICOMP  VP    VDD}
  MA3  {pfet_01v8_lvt 4    4   1 YA     YA    VDD}
  MA4  {pfet_01v8_lvt 4    4   1 G      YA    VDD}
  MS1  {pfet_01v8     0.42 20  1 SU     VSS   VDD}
  MV   {pfet_01v8_lvt 6    6   4 X      G     VDD}
  MVO  {pfet_01v8_lvt 6    6   4 HC     G     VDD}
  MVO2 {pfet_01v8_lvt 6    6   4 HC2    G     VDD}
  MVC  {pfet_01v8_lvt 12   0.5 8 IHYSTP VC    HC}
  MVC2 {pfet_01v8_lvt 12   0.5 8 IHYSTN VC    HC2}
  MR   {pfet_01v8_lvt 8    0.5 2 VC     VC    VREFP}
  MN2  {nfet_01v8     2    1   8 VP     VN    NR}
  MN1  {nfet_01v8     2    1   2 VN     VN    VSS}
  MA1  {nfet_01v8     8    4   2 YA     X     TA}
  MA2  {nfet_01v8     8    4   2 G      VREFP TA}
  MA5  {nfet_01v8     3    1   1 TA     VN    VSS}
  MRS  {nfet_01v8     0.7  1   1 VC     VN    VSS}
  MS3  {nfet_01v8     0.42 4   1 VP     SU    VN}
  MS2  {nfet_01v8_lvt 2    0.5 1 SU     VN    VSS}
}

# rows, bottom up in each island; D is a one-finger dummy of its left neighbour (or of its right
# one at a row's start) with every terminal on the supply.
# MP1 and MP2 take two 2 um fingers each so that the pair can sit in common centroid, and MN2's
# pieces flank MN1's so that the 1:4 pair shares one centroid. The output mirrors take 2 um
# fingers too, because with 3 and 4 um fingers the model's width terms made them copy MP1 3% low.
# The three IHYST sources MV, MVO and MVO2, and the cascodes MVC and MVC2 about MR, are mirrored
# about their row's centre, since IHYST is MV's current copied and both copies must agree.
set islands {
  nfet {
    {D MN2 MN1 MN2 MN2 MN1 MN2 D}
    {D MA1 MA2 MA2 MA1 D}
    {MA5 MRS MS3 MS2}
  }
  pfet {
    {D MO1 MP1 MP2 MP2 MP1 MO2 MO3 D}
    {D MA3 MA4 D MS1}
    {D MV MVO MVO2 MVO2 MVO MV D}
    {D MVC MVC2 MVC2 MVC MR MVC MVC2 MVC2 MVC D}
  }
}

# RH: two strings of eight from X to VREFN, RB: two units from NR to VSS
set rh_length 36
set rb_length 12
set res_pitch 2.6
set chain(A) {X ra1 ra2 ra3 ra4 ra5 ra6 ra7 VREFN}
set chain(B) {X rb1 rb2 rb3 rb4 rb5 rb6 rb7 VREFN}
set chain(R) {NR rbm VSS}

# CC as four 20 um squares in parallel: the kit's MIM generator stops at 30 um
set cap_side 20
set cap_pitch_x 24.0
set cap_pitch_y 23.0

source layout/paisa_draw.tcl
start_cell paisa_bias

# one metal4 spine per net in a band right of the transistors; taps are collected and the
# spines drawn last
set band_x0 112.0
set spine_order {VDD VSS VP VN NR SU IOTA1 IOTA2 ICOMP YA TA X VREFN G VREFP VC HC HC2 IHYSTP IHYSTN}
set i 0
foreach name $spine_order { set spine_x($name) [expr {$band_x0 + $i*0.8}]; incr i }
set band_x1 [expr {$band_x0 + $i*0.8}]
proc tap {name y layer} {
  global spine_x spine_y
  if {$layer ne "metal4"} { via $spine_x($name) $y $layer metal4 }
  lappend spine_y($name) $y
}

# pieces of one row as {unit model w l nf drain gate source}
proc row_pieces {units supply} {
  global mos
  set count {}
  foreach unit $units { dict incr count $unit }
  set pieces {}
  for {set i 0} {$i < [llength $units]} {incr i} {
    set unit [lindex $units $i]
    if {$unit ne "D"} {
      lassign $mos($unit) model w l nf d g s
      set n [dict get $count $unit]
      if {$nf % $n} { error "$unit: $nf fingers do not share out over $n pieces" }
      lappend pieces [list $unit $model $w $l [expr {$nf / $n}] $d $g $s]
      continue
    }
    foreach j [list [expr {$i-1}] [expr {$i+1}]] {
      set next [lindex $units $j]
      if {[info exists mos($next)]} {
        lappend pieces [concat D [lrange $mos($next) 0 2] 1 $supply $supply $supply]
        break
      }
    }
  }
  return $pieces
}

proc add_net {list net} {
  upvar $list nets
  if {$net ni $nets} { lappend nets $net }
}

# resistor row: end dummies, both RH strings interleaved in a mirrored order so that their
# centroids meet mid-row, then RB with a dummy of its own; every body is vertical and drawn as the
# comparator's Rin units are, so that the ratio of Rin to RH holds
set row_order {D A B B A A B B A A B B A A B B A D R R D}
set res_x0 6.0
set res_units {}
set i 0
foreach group $row_order {
  set x [expr {$res_x0 + $i*$res_pitch}]
  set length [expr {$group eq "R" ? $rb_length : $rh_length}]
  if {$group eq "D"} {
    lappend res_units [list $x $length {} {}]
  } else {
    if {![info exists taken($group)]} { set taken($group) 0 }
    set k $taken($group)
    set upper [lindex $chain($group) $k]
    set lower [lindex $chain($group) [expr {$k+1}]]
    if {$k % 2} { lassign [list $lower $upper] upper lower }
    lappend res_units [list $x $length $upper $lower]
    incr taken($group)
  }
  incr i
}
set res_x1 $x

# one metal2 track per node, stacked outward from the pads; nodes that leave the row go on
# metal3 to their spines
set side_nets(top) {}
set side_nets(bottom) {}
foreach unit $res_units {
  lassign $unit x length upper lower
  if {$upper ne ""} { add_net side_nets(top) $upper; add_net side_nets(bottom) $lower }
}
set side_nets(top) [lsort -dictionary $side_nets(top)]
set side_nets(bottom) [lsort -dictionary $side_nets(bottom)]
set res_ring_y0 4.0
set res_y [expr {$res_ring_y0 + 1.6 + [llength $side_nets(bottom)]*0.8 + $rh_length/2.0 + 3.0}]
set res_track(top) [expr {$res_y + $rh_length/2.0 + 3.0}]
set res_track(bottom) [expr {$res_y - $rh_length/2.0 - 3.0}]
set step(top) 0.8
set step(bottom) -0.8
foreach side {top bottom} {
  set k 0
  foreach name $side_nets($side) {
    set track_y($name) [expr {$res_track($side) + $k*$step($side)}]
    incr k
  }
}
set res_ring_y1 [expr {$res_track(top) + [llength $side_nets(top)]*0.8 + 0.6}]

set dummies {}
set i 0
foreach unit $res_units {
  lassign $unit x length upper lower
  lassign [place res_high_po_1p41 R$i $x $res_y l $length guard 0] width height
  set pad_top [expr {$res_y + $height/2 - 1.08}]
  set pad_bottom [expr {$res_y - $height/2 + 1.08}]
  if {$upper eq ""} {
    lappend dummies [list $x $pad_top $pad_bottom]
  } else {
    lappend res_pads($upper) [list $x $pad_top]
    lappend res_pads($lower) [list $x $pad_bottom]
  }
  incr i
}
foreach name [array names res_pads] {
  set y $track_y($name)
  set xs {}
  foreach p $res_pads($name) {
    lassign $p x pad_y
    vwire metal1 $x $pad_y $y 0.5
    via $x $y metal1 metal2
    lappend xs $x
  }
  set x0 [tcl::mathfunc::min {*}$xs]
  set x1 [tcl::mathfunc::max {*}$xs]
  hwire metal2 $y $x0 $x1
  if {[info exists spine_x($name)]} {
    via $x1 $y metal2 metal3
    hwire metal3 $y $x1 $spine_x($name)
    tap $name $y metal3
  }
}
ring [expr {$res_x0-4.0}] $res_ring_y0 [expr {$res_x1+3.0}] $res_ring_y1 ps 1
foreach dummy $dummies {
  lassign $dummy x pad_top pad_bottom
  vwire metal1 $x $pad_top [expr {$res_ring_y1 - 0.5}] 0.5
  vwire metal1 $x [expr {$res_ring_y0 + 0.5}] $pad_bottom 0.5
}

# the resistor ring to the VSS spine
set y [expr {$res_ring_y0 + 0.5}]
via [expr {$res_x1 + 2.5}] $y metal1 metal3
hwire metal3 $y [expr {$res_x1 + 2.5}] $spine_x(VSS)
tap VSS $y metal3

# transistor rows, bottom up: each row has its gates on metal3 tracks below it and its drains and
# sources on tracks above it; tracks end on the spines
set y_cursor [expr {$res_ring_y1 + 3.0}]
set count 0
foreach {kind rows} $islands {
  set supply [expr {$kind eq "pfet" ? "VDD" : "VSS"}]
  set island_y0 $y_cursor
  set row_starts {}
  set strips {}
  foreach units $rows {
    set pieces [row_pieces $units $supply]
    set upper [list $supply]
    set lower [list $supply]
    set hh 0
    set row_width 0
    foreach p $pieces {
      lassign $p unit model w l nf d g s
      add_net upper $s
      add_net upper $d
      add_net lower $g
      set hh [expr {max($hh, $w/2.0 + 0.45)}]
      set row_width [expr {$row_width + $nf*($l + 0.29) + 1.49}]
    }
    set y [expr {$y_cursor + [llength $lower]*0.8 + 0.6 + $hh}]

    # rows sit against the spine band to keep every track short
    set x [expr {$band_x0 - 3.0 - $row_width}]
    lappend row_starts $x
    set points {}
    foreach p $pieces {
      lassign $p unit model w l nf d g s
      incr count
      lassign [fingers $model ${unit}_$count $x $y $w $l $nf $d $g $s] width piece
      lappend points {*}$piece
      set x [expr {$x + $width + 1.2}]
    }
    lappend strips [expr {$y + $hh + 0.3}]

    # stubs to the tracks, tracks to the spines
    foreach point $points {
      lassign $point name xp yp dir
      if {$dir eq "up"} {
        set ty [expr {$y + $hh + 0.6 + [lsearch $upper $name]*0.8}]
      } else {
        set ty [expr {$y - $hh - 0.6 - [lsearch $lower $name]*0.8}]
      }
      via $xp $yp metal1 metal2
      vwire metal2 $xp $yp $ty 0.2
      via $xp $ty metal2 metal3
      lappend track_xs($name,$ty) $xp
    }
    foreach index [array names track_xs] {
      lassign [split $index ,] name ty
      hwire metal3 $ty [tcl::mathfunc::min {*}$track_xs($index)] $spine_x($name)
      tap $name $ty metal3
      if {$name eq $supply} { via [expr {$band_x0 - 2.3}] $ty locali metal3 }
    }
    array unset track_xs

    # a supply track closes the channel, so that no signal faces the next row's gate tracks
    set ty [expr {$y + $hh + 0.6 + [llength $upper]*0.8}]
    hwire metal3 $ty [lindex $row_starts end] $spine_x($supply)
    tap $supply $ty metal3
    via [expr {$band_x0 - 2.3}] $ty locali metal3
    set y_cursor [expr {$ty + 0.8}]
  }

  # tap strips over the rows keep every device within latch-up reach of a tap
  set x0 [expr {[tcl::mathfunc::min {*}$row_starts] - 2.5}]
  set tap [expr {$kind eq "pfet" ? "n" : "p"}]
  foreach y $strips {
    r ${tap}sd [expr {$x0 + 0.5}] $y [expr {$band_x0 - 2.3}] [expr {$y + 0.5}]
    r locali [expr {$x0 + 0.5}] [expr {$y + 0.1}] [expr {$band_x0 - 2.3}] [expr {$y + 0.4}]
    r ${tap}sc [expr {$x0 + 0.9}] [expr {$y + 0.165}] [expr {$band_x0 - 2.7}] [expr {$y + 0.335}]
  }
  set island_y1 [expr {$y_cursor + 0.6}]
  ring $x0 [expr {$island_y0 - 1.0}] [expr {$band_x0 - 1.8}] $island_y1 ${tap}s
  if {$kind eq "pfet"} { r nwell $x0 [expr {$island_y0 - 1.0}] [expr {$band_x0 - 1.8}] $island_y1 }
  set y_cursor [expr {$y_cursor + 3.0}]
}
set top_y [expr {$y_cursor - 1.4}]

# CC in a 2 x 2 block between the resistor row and the band, under the NMOS island, top plates
# on VDD and bottom plates on G. The left
# column is mirrored so that every bottom-plate contact strip faces outward and metal4 links the
# top plates across the middle; metal3 links the bottom plates
set cap_x0 [expr {$res_x1 + 3.0 + 1.6 + $cap_side/2.0 + 0.93}]
set cap_y0 [expr {$res_ring_y0 + 13.0}]
set half [expr {$cap_side/2.0}]
foreach column {0 1} {
  foreach row {0 1} {
    set x [expr {$cap_x0 + $column*$cap_pitch_x}]
    set y [expr {$cap_y0 + $row*$cap_pitch_y}]
    lassign [place cap_mim_m3_1 CC$column$row $x $y w $cap_side l $cap_side] cap_width cap_height
    if {$column == 0} {
      select cell CC$column$row
      sideways
      select clear
    }
  }
}
set xl $cap_x0
set xr [expr {$cap_x0 + $cap_pitch_x}]
set yb $cap_y0
set yt [expr {$cap_y0 + $cap_pitch_y}]
foreach y [list $yb $yt] {
  r metal4 [expr {$xl + 9.0}] [expr {$y - 4.0}] [expr {$xr - 9.0}] [expr {$y + 4.0}]
  r metal3 [expr {$xl + 10.0}] [expr {$y - 4.0}] [expr {$xr - 10.0}] [expr {$y + 4.0}]
}
foreach x [list [expr {$xl + 0.73}] [expr {$xr - 0.73}]] {
  r metal4 [expr {$x - 4.0}] [expr {$yb + 9.0}] [expr {$x + 4.0}] [expr {$yt - 9.0}]
}
foreach x [list $xl $xr] {
  r metal3 [expr {$x - 4.0}] [expr {$yb + 9.5}] [expr {$x + 4.0}] [expr {$yt - 9.5}]
}

# G from the lower left contact strip and VDD from the lower left top plate, each down on metal4
# to a metal3 track under the block, clear of the plates
set cap_track(G) [expr {$res_ring_y0 - 1.4}]
set cap_track(VDD) [expr {$res_ring_y0 - 2.2}]
set strip_x [expr {$xl - $half - 0.67}]
vwire metal4 $strip_x [expr {$cap_track(G) - 0.2}] [expr {$yb - $half + 0.2}] 0.4
via $strip_x $cap_track(G) metal3 metal4
hwire metal3 $cap_track(G) $spine_x(G) $strip_x
tap G $cap_track(G) metal3
set plate_x [expr {$xl + 0.73}]
vwire metal4 $plate_x [expr {$cap_track(VDD) - 0.2}] [expr {$yb - $half + 0.5}] 2.0
via $plate_x $cap_track(VDD) metal3 metal4
hwire metal3 $cap_track(VDD) $spine_x(VDD) $plate_x
tap VDD $cap_track(VDD) metal3

# spines, with the pins at the top edge
set pins {VDD VSS VREFP VREFN IOTA1 IOTA2 ICOMP IHYSTP IHYSTN}
foreach name [array names spine_y] {
  set y0 [tcl::mathfunc::min {*}$spine_y($name)]
  set y1 [expr {max([tcl::mathfunc::max {*}$spine_y($name)], $y0 + 0.8)}]
  if {$name in $pins} { set y1 $top_y }
  vwire metal4 $spine_x($name) [expr {$y0 - 0.2}] [expr {$y1 + 0.2}] 0.4
  if {$name in $pins} {
    pin $name metal4 [expr {$spine_x($name) - 0.2}] [expr {$y1 - 0.4}] [expr {$spine_x($name) + 0.2}] [expr {$y1 + 0.2}]
  }
}

finish_cell paisa_bias
