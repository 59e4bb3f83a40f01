# paisa_int1_core layout: R1 and R1d row, OTA1 with its CMFB, trim array

# OTA1 devices: W per finger (as the generators take it), L, fingers, pieces, drain gate source
array set mos {
  MB  {nfet_01v8     2 1   2  1 IBIAS IBIAS VSS}
  M0  {nfet_01v8     2 1   10 1 TAIL  IBIAS VSS}
  M1  {nfet_01v8_lvt 5 1   16 4 D1    SP    TAIL}
  M2  {nfet_01v8_lvt 5 1   16 4 D2    SN    TAIL}
  M14 {nfet_01v8     2 1   1  1 D1    IBIAS VSS}
  M15 {nfet_01v8     2 1   1  1 D2    IBIAS VSS}
  M3  {pfet_01v8_lvt 4 1.5 6  2 D1    CMG   VDD}
  M4  {pfet_01v8_lvt 4 1.5 6  2 D2    CMG   VDD}
  M5  {pfet_01v8_lvt 6 0.5 12 2 OP    D1    VDD}
  M6  {pfet_01v8_lvt 6 0.5 12 2 ON    D2    VDD}
  M7  {nfet_01v8     2 1   16 2 OP    IBIAS VSS}
  M8  {nfet_01v8     2 1   16 2 ON    IBIAS VSS}
  M11 {nfet_01v8     2 1   14 1 CT    IBIAS VSS}
  M9  {nfet_01v8_lvt 4 0.5 6  2 CA    VCM   CS9}
  M10 {nfet_01v8_lvt 4 0.5 6  2 CMG   VS    CS10}
  M12 {pfet_01v8_lvt 4 1.5 6  2 CA    CA    VDD}
  M13 {pfet_01v8_lvt 4 1.5 6  2 CMG   CMG   VDD}
}

# OTA1 resistors: width, L, upper end, lower end
array set res {
  RZ1  {1p41 6.78 D1   Z1}
  RZ2  {1p41 6.78 D2   Z2}
  RD9  {1p41 3.96 CS9  CT}
  RD10 {1p41 3.96 CS10 CT}
}
# OTA1 capacitors: side, top plate, bottom plate
array set cap {
  CC1 {20 Z1 OP}
  CC2 {20 Z2 ON}
  CSP {4  VS OUTP}
  CSN {4  VS OUTN}
}

# R1 and R1d units, CM sense resistor pieces
set r1_length 107.2
set rs_length 100.0

# trim array units and switches: NMOS W at L 0.15, PMOS W at L 0.35
set unit_side 4.23
set half_side 2.95
set fixed_units 19
array set switch {T4 {4 8} T3 {2 4} T2 {1 2} T1 {0.5 1} T0 {0.42 0.5} H {0.42 0.42}}

source layout/paisa_draw.tcl
start_cell paisa_int1_core

# one metal4 spine per OTA net in a band right of the OTA; taps are collected and the spines
# drawn last
set band_x0 136.0
set spine_order {VDD OP VSS ON IBIAS VCM D1 TAIL D2 Z1 CT Z2 CS9 CA CS10 CMG OUTP VS OUTN}
set i 0
foreach name $spine_order { set spine_x($name) [expr {$band_x0 + $i*0.8}]; incr i }
set shield_x [expr {$band_x0 + $i*0.8}]
set spine_x(RXN) [expr {$shield_x + 0.8}]
set spine_x(RXP) [expr {$shield_x + 1.6}]
set spine_x(SN) [expr {$shield_x + 2.8}]
set spine_x(SP) [expr {$spine_x(SN) + 1.6}]
proc tap {name y layer} {
  global spine_x spine_y
  if {$layer eq "metal5"} { via $spine_x($name) $y metal4 metal5 } elseif {$layer ne "metal4"} { via $spine_x($name) $y $layer metal4 }
  lappend spine_y($name) $y
}

# track order: the P net of every pair first and its N twin last, so that no pair runs side by side
proc order_nets {nets} {
  set first {SP OP D1 Z1 OUTP CA CS9}
  set last {SN ON D2 Z2 OUTN CMG CS10}
  set head {}; set middle {}; set tail {}
  foreach n [lsort -unique -dictionary $nets] {
    if {$n in $first} { lappend head $n } elseif {$n in $last} { lappend tail $n } else { lappend middle $n }
  }
  return [concat $head $middle $tail]
}

# R1 and R1d row: end dummies, groups in a mirrored order so every centroid sits mid-row, then
# the CM sense resistors of OTA1 in two series pieces each, interleaved between their own dummies
set row_order {D P N dP dN dN dP N P P N dP dN dN dP N P D DS RSP RSN RSN RSP DS}
set chain(P)   {top XP r1p1 r1p2 r1p3 RXP}
set chain(N)   {top XN r1n1 r1n2 r1n3 RXN}
set chain(dP)  {top DP rdp1 rdp2 rdp3 SN}
set chain(dN)  {top DN rdn1 rdn2 rdn3 SP}
set chain(RSP) {bottom OUTP rsp VS}
set chain(RSN) {bottom OUTN rsn VS}
set left_exits {XP XN DP DN}
set res_pitch 2.6
set res_x0 6.0
set res_y 70.0

set i 0
foreach group $row_order {
  set x [expr {$res_x0 + $i*$res_pitch}]
  if {$group in {DS RSP RSN}} {
    lassign [place res_high_po_0p35 R$i $x $res_y l $rs_length guard 0] width height
  } else {
    lassign [place res_high_po_1p41 R$i $x $res_y l $r1_length guard 0] width height
  }
  set pad_top [expr {$res_y + $height/2 - 1.08}]
  set pad_bottom [expr {$res_y - $height/2 + 1.08}]
  if {$group in {D DS}} {
    lappend dummies [list $x $pad_top $pad_bottom]
  } else {
    if {![info exists taken($group)]} { set taken($group) 0 }
    set k $taken($group)
    set nodes [lrange $chain($group) 1 end]
    set side [lindex $chain($group) 0]
    if {$k % 2} { set side [expr {$side eq "top" ? "bottom" : "top"}] }
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    lappend pads([lindex $nodes $k]) [list $x $side [set pad_$side]]
    lappend pads([lindex $nodes [expr {$k+1}]]) [list $x $other [set pad_$other]]
    incr taken($group)
  }
  incr i
}
set res_x1 $x

# one metal2 track per node, stacked outward from the pads
set res_track_top [expr {$res_y + $r1_length/2 + 3.0}]
set res_track_bottom [expr {$res_y - $r1_length/2 - 3.0}]
set step(top) 0.8
set step(bottom) -0.8
foreach name [order_nets [array names pads]] {
  set side [lindex $pads($name) 0 1]
  set y [set res_track_$side]
  set res_track_$side [expr {$y + $step($side)}]
  set xs {}
  foreach p $pads($name) {
    lassign $p x - pad_y
    vwire metal1 $x $pad_y $y 0.5
    via $x $y metal1 metal2
    lappend xs $x
  }
  set x0 [tcl::mathfunc::min {*}$xs]
  set x1 [tcl::mathfunc::max {*}$xs]
  if {$name in $left_exits} {
    hwire metal2 $y 0 $x1
    pin $name metal2 0 [expr {$y-0.2}] 0.6 [expr {$y+0.2}]
  } elseif {[string match {r[12sd]*} $name]} {
    hwire metal2 $y $x0 $x1
  } else {
    hwire metal2 $y $x0 $x1
    via $x1 $y metal2 metal3
    hwire metal3 $y $x1 $spine_x($name)
    tap $name $y metal3
  }
}
set res_ring_x1 [expr {$res_x1 + 2.0}]
set res_ring_y0 [expr {$res_track_bottom - 1.0}]
set res_ring_y1 [expr {$res_track_top + 1.0}]
ring [expr {$res_x0-4.0}] $res_ring_y0 $res_ring_x1 $res_ring_y1 ps 1
foreach dummy $dummies {
  lassign $dummy x pad_top pad_bottom
  vwire metal1 $x $pad_top [expr {$res_ring_y1 - 0.5}] 0.5
  vwire metal1 $x [expr {$res_ring_y0 + 0.5}] $pad_bottom 0.5
}

# OTA1 rows, bottom up: each row has its gate and lower resistor ends on metal3 tracks below it
# and its drains, sources and upper resistor ends on tracks above it; tracks end on the spines
set ota_islands {
  pfet {{D M5 M6 M6 M5 D} {D M12 M3 M4 M13 M13 M4 M3 M12 D}}
  nfet {{RZ1 RZ2 RD9 RD10 D M9 M10 M10 M9 D} {D M0 MB D M14 M11 M15 D} {D M7 M8 M8 M7 D} {D M2 M1 M1 M2 D} {D M1 M2 M2 M1 D}}
}

proc row_nets {units side} {
  global mos res
  set nets {}
  foreach unit $units {
    if {[info exists mos($unit)]} {
      lassign $mos($unit) model w l nf pieces d g s
      set add [expr {$side eq "upper" ? [list $s $d] : [list $g]}]
    } elseif {[info exists res($unit)]} {
      lassign $res($unit) width length top bottom
      set add [expr {$side eq "upper" ? [list $top] : [list $bottom]}]
    } else {
      set add {}
    }
    foreach n $add { if {$n ni $nets} { lappend nets $n } }
  }
  return $nets
}

proc half_height {units} {
  global mos res
  set h 0
  foreach unit $units {
    if {[info exists mos($unit)]} {
      set h [expr {max($h, [lindex $mos($unit) 1]/2.0 + 0.45)}]
    } elseif {[info exists res($unit)]} {
      set h [expr {max($h, [lindex $res($unit) 1]/2.0 + 2.8)}]
    }
  }
  return $h
}

# one transistor piece as {model w l nf drain gate source}; a dummy copies its nearest neighbour
# with one finger and every terminal on the supply
proc piece {units i supply} {
  global mos
  set unit [lindex $units $i]
  if {$unit ne "D"} {
    lassign $mos($unit) model w l nf pieces d g s
    return [list $model $w $l [expr {$nf / $pieces}] $d $g $s]
  }
  foreach j [list [expr {$i+1}] [expr {$i-1}]] {
    set next [lindex $units $j]
    if {[info exists mos($next)]} {
      return [concat [lrange $mos($next) 0 2] 1 $supply $supply $supply]
    }
  }
}

set y_cursor 15.5
set count 0
foreach {kind rows} $ota_islands {
  set supply [expr {$kind eq "pfet" ? "VDD" : "VSS"}]
  set island_y0 $y_cursor
  set row_starts {}
  set strips {}
  foreach units $rows {
    set upper [order_nets [concat $supply [row_nets $units upper]]]
    set lower [order_nets [concat $supply [row_nets $units lower]]]
    set hh [half_height $units]
    set y [expr {$y_cursor + [llength $lower]*0.8 + 0.6 + $hh}]

    # rows sit against the spine band to keep every track short
    set row_width 0
    for {set i 0} {$i < [llength $units]} {incr i} {
      if {[info exists res([lindex $units $i])]} {
        set row_width [expr {$row_width + 2.6}]
      } else {
        lassign [piece $units $i $supply] model w l nf
        set row_width [expr {$row_width + $nf*($l + 0.29) + 1.49}]
      }
    }
    set x [expr {$band_x0 - 3.0 - $row_width}]
    lappend row_starts $x

    set points {}
    for {set i 0} {$i < [llength $units]} {incr i} {
      set unit [lindex $units $i]
      incr count
      if {[info exists res($unit)]} {
        lassign $res($unit) width length top bottom
        set xc [expr {$x + 0.8}]
        lassign [place res_high_po_$width R$unit $xc $y l $length guard 0] uw uh
        lappend points [list $top $xc [expr {$y + $uh/2 - 1.08}] up]
        lappend points [list $bottom $xc [expr {$y - $uh/2 + 1.08}] down]
        set x [expr {$x + 2.6}]
        continue
      }
      lassign [piece $units $i $supply] model w l nf d g s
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
  ring $x0 [expr {$island_y0 - 1.0}] [expr {$band_x0 - 1.8}] [expr {$y_cursor + 0.6}] ${tap}s
  set y_cursor [expr {$y_cursor + 3.0}]
}

# trim array: 12 x 9 slots in mirrored P and N columns, inside a ring of dummy units
set cap_pitch_x 7.3
set cap_pitch_y 6.5
set trim_x0 [expr {$band_x0 + 27.6}]
set trim_y0 54.0
set column_side {P N N P P N N P P N N P}
array set partner {0 1 3 2 4 5 7 6 8 9 11 10}
set bits {F T4 T3 T2 T1 T0 H}
foreach side {P N} other {N P} {
  set netname($side,F) OUT$other
  foreach bit {T4 T3 T2 T1 T0} { set netname($side,$bit) X${side}$bit }
  set netname($side,H) X${side}HALF
}

# T0 and the odd fixed unit take the centre pair; the other bits share point-symmetric pairs of
# slots, dealt out nearest first in proportion to their weight, the half unit takes the bottom
# slot of the last pair left over, near its switches, and the rest are dummies
set pairs {}
foreach a {0 3 4 7 8 11} {
  for {set b 0} {$b < 9} {incr b} {
    if {$b == 4 && ($a == 4 || $a == 7)} continue
    if {$a*9 + $b < (11-$a)*9 + (8-$b)} {
      lappend pairs [list [expr {hypot(($a-5.5)*$cap_pitch_x, ($b-4)*$cap_pitch_y)}] $a $b]
    }
  }
}
set pairs [lsort -real -index 0 $pairs]
array set weight [list F [expr {$fixed_units/2}] T4 8 T3 4 T2 2 T1 1]
array set dealt {F 0 T4 0 T3 0 T2 0 T1 0}
set total [expr {$fixed_units/2 + 15}]
set k 0
foreach pair $pairs {
  incr k
  set best S
  set most 0.0
  foreach bit {F T4 T3 T2 T1} {
    set owed [expr {$weight($bit)*min($k,$total)/double($total) - $dealt($bit)}]
    if {$owed > $most} { set most $owed; set best $bit }
  }
  lassign $pair radius a b
  if {$best ne "S"} { incr dealt($best) } else { set half_slot [list [expr {11-$a}] [expr {8-$b}]] }
  set slot($a,$b) $best
  set slot([expr {11-$a}],[expr {8-$b}]) $best
}
set slot(4,4) T0
set slot(7,4) [expr {$fixed_units % 2 ? "F" : "S"}]
set slot([join $half_slot ,]) H
foreach a {0 3 4 7 8 11} {
  for {set b 0} {$b < 9} {incr b} { set slot($partner($a),$b) $slot($a,$b) }
}

proc cap_x {c} { global trim_x0 cap_pitch_x; return [expr {$trim_x0 + $c*$cap_pitch_x}] }
proc cap_y {r} { global trim_y0 cap_pitch_y; return [expr {$trim_y0 + $r*$cap_pitch_y}] }

# column tracks: the fixed units' track first, then the switch-node tracks of the bits present,
# with a grounded track between every two so that an open switch's units see no other node
set track_pitch 0.45
for {set a 0} {$a < 12} {incr a} {
  set c [expr {$a+1}]
  set track_pos($c,F) [expr {[cap_x $c] - 3.3}]
  set shields($c) {}
  set i 0
  foreach bit {T4 T3 T2 T1 T0 H} {
    set present 0
    for {set b 0} {$b < 9} {incr b} {
      if {[info exists slot($a,$b)] && $slot($a,$b) eq $bit} { set present 1 }
    }
    if {!$present} continue
    lappend shields($c) [expr {[cap_x $c] - 2.9 + (2*$i+1)*$track_pitch}]
    set track_pos($c,$bit) [expr {[cap_x $c] - 2.9 + (2*$i+2)*$track_pitch}]
    incr i
  }
}
proc track_x {c bit} { global track_pos; return $track_pos($c,$bit) }

# units; a dummy has its top plate tied to its bottom plate, which joins the ring's metal3
set plate_half_x [expr {$unit_side/2 + 0.93}]
set plate_half_y [expr {$unit_side/2 + 0.2}]
proc is_dummy {c r} {
  global slot
  set a [expr {$c-1}]; set b [expr {$r-1}]
  if {![info exists slot($a,$b)]} { return 1 }
  return [expr {$slot($a,$b) eq "S"}]
}
for {set c 0} {$c < 14} {incr c} {
  for {set r 0} {$r < 11} {incr r} {
    set x [cap_x $c]; set y [cap_y $r]
    set a [expr {$c-1}]; set b [expr {$r-1}]
    if {[is_dummy $c $r]} {
      place cap_mim_m3_1 CD${c}_$r $x $y w $unit_side l $unit_side
      r metal4 [expr {$x+0.9}] [expr {$y-0.5}] [expr {$x+2.7}] [expr {$y+0.5}]
      if {($r == 0 || $r == 10) && [is_dummy [expr {$c+1}] $r] && $c < 13} {
        r metal3 [expr {$x+2.9}] [expr {$y-$plate_half_y}] [expr {$x+$cap_pitch_x-2.9}] [expr {$y+$plate_half_y}]
      }
      if {($c == 0 || $c == 13) && $r < 10} {
        r metal3 [expr {$x-$plate_half_x}] [expr {$y+2.2}] [expr {$x+$plate_half_x}] [expr {$y+$cap_pitch_y-2.2}]
      }
      if {$r == 1 || $r == 9} {
        set edge [expr {$r == 1 ? $y - $cap_pitch_y : $y + $cap_pitch_y}]
        r metal3 [expr {$x-$plate_half_x}] $y [expr {$x+$plate_half_x}] $edge
      }
      continue
    }

    # bottom plate onto its column track; top plate linked to the unit above, or from the
    # column's top unit up to its metal5 strap
    set bit $slot($a,$b)
    set side [lindex $column_side $a]
    set size [expr {$bit eq "H" ? $half_side : $unit_side}]
    place cap_mim_m3_1 C$side${bit}_${a}_$b $x $y w $size l $size
    set contact_x [expr {$x + $size/2 - 0.38}]
    via $contact_x $y metal2 metal3
    hwire metal2 $y [track_x $c $bit] $contact_x 0.37
    via [track_x $c $bit] $y metal1 metal2
    if {[is_dummy $c [expr {$r+1}]]} {
      r metal4 [expr {$x-1.33}] [expr {$y+0.6}] [expr {$x-0.13}] [expr {$y+3.3}]
      via [expr {$x-0.73}] [expr {$y+2.7}] metal4 metal5
      set strap_y0($a) [expr {$y+2.7}]
    } else {
      # narrow across the gap, where it faces the tracks below
      r metal4 [expr {$x-1.33}] [expr {$y+0.6}] [expr {$x-0.13}] [expr {$y+$plate_half_y}]
      r metal4 [expr {$x-1.33}] [expr {$y+$cap_pitch_y-$plate_half_y}] [expr {$x-0.13}] [expr {$y+$cap_pitch_y-0.6}]
      vwire metal4 [expr {$x-0.73}] [expr {$y+$plate_half_y}] [expr {$y+$cap_pitch_y-$plate_half_y}]
    }
    set track_top($c,$bit) $y
  }
}

# top plates: metal4 links each column's plates, and from its top unit a metal5 strap crosses the
# dummy row; P columns drop onto a metal4 bus above the array and N columns pass over it to a
# metal5 bus, so both summing nodes leave on the OTA side at the top
set sp_y [expr {[cap_y 10] + 3.5}]
set sn_y [expr {[cap_y 10] + 7.0}]
for {set a 0} {$a < 12} {incr a} {
  set x [expr {[cap_x [expr {$a+1}]] - 0.73}]
  if {[lindex $column_side $a] eq "P"} {
    vwire metal5 $x [expr {$strap_y0($a) - 0.8}] [expr {$sp_y + 0.8}] 1.6
    via $x $sp_y metal4 metal5
  } else {
    vwire metal5 $x [expr {$strap_y0($a) - 0.8}] [expr {$sn_y + 1.0}] 1.6
  }
}
hwire metal4 $sp_y $spine_x(SP) [expr {[cap_x 12] + 0.2}] 1.2
hwire metal5 $sn_y [expr {$spine_x(SN) - 0.8}] [expr {[cap_x 12] + 0.2}] 2.0
tap SP $sp_y metal4
tap SN $sn_y metal5

# bottom-plate buses below the array, control and supply buses below the switches; grounded
# buses fence off OUTP, OUTN and every bit's pair of switch-node buses, and every bus is drawn
# last over just the span it serves
set upper_buses {shield OUTP shield1 OUTN}
set k 2
foreach bit {T4 T3 T2 T1 T0 HALF} {
  lappend upper_buses shield$k XN$bit XP$bit
  incr k
}
set lower_buses {VDD VSS HALFB T0B T1B T2B T3B T4B HALF T0 T1 T2 T3 T4}
set bus_x0 [expr {[cap_x 0] - 6.0}]
set k 0
foreach name $upper_buses {
  set bus_y($name) [expr {[cap_y 0] - 4.0 - ([llength $upper_buses]-1-$k)*0.8}]
  incr k
}
set k 0
foreach name $lower_buses {
  set bus_y($name) [expr {0.6 + $k*0.8}]
  incr k
}
proc bus_via {name x from} {
  global bus_y bus_xs
  via $x $bus_y($name) $from metal3
  lappend bus_xs($name) $x
}
foreach index [array names track_top] {
  lassign [split $index ,] c bit
  set side [lindex $column_side [expr {$c-1}]]
  set x [track_x $c $bit]
  set name $netname($side,$bit)
  vwire metal1 $x $bus_y($name) $track_top($index) 0.24
  bus_via $name $x metal1
}
for {set c 1} {$c < 13} {incr c} {
  foreach x $shields($c) {
    vwire metal1 $x $bus_y(shield2) [cap_y 9] 0.2
    bus_via shield2 $x metal1
  }
}

# dummy ring to VSS through metal4, clear of the buses
set x [expr {[cap_x 0] - 5.0}]
hwire metal3 [cap_y 0] $x [cap_x 0] 1.0
via $x [cap_y 0] metal3 metal4
vwire metal4 $x $bus_y(VSS) [cap_y 0] 1.0
via $x $bus_y(VSS) metal3 metal4
lappend bus_xs(VSS) $x

# trim switches in the gaps between columns, complement inverters under the tracks; both switches
# of a bit put its node's risers in the middle and step their output risers out, with a grounded
# riser between
set nmos_y [expr {$bus_y(OUTP) - 5.2}]
set pmos_y [expr {$nmos_y - 12.5}]
proc sd_up {x y bus} {
  global bus_y
  via $x $y metal1 metal2
  vwire metal2 $x $y $bus_y($bus) 0.2
  bus_via $bus $x metal2
}
proc sd_down {x xs y bus} {
  global bus_y
  via $x $y metal1 metal2
  hwire metal2 $y $x $xs 0.3
  vwire metal2 $xs $bus_y($bus) $y 0.2
  bus_via $bus $xs metal2
}
proc gate_down {x y w bus} {
  global bus_y
  r metal1 [expr {$x-0.145}] [expr {$y+$w/2.0+0.16}] [expr {$x+0.145}] [expr {$y+$w/2.0+0.46}]
  vwire metal1 $x $bus_y($bus) [expr {$y - $w/2.0 - 0.2}] 0.23
  bus_via $bus $x metal1
}
set c 0
foreach side {P N} {
  foreach bit {T4 T3 T2 T1 T0 H} {
    lassign $switch($bit) wn wp
    set control [expr {$bit eq "H" ? "HALF" : $bit}]
    set x [expr {[cap_x $c] + 2.0}]
    place nfet_01v8_lvt SWN$side$bit $x $nmos_y w $wn l 0.15 nf 1 guard 0
    sd_up [expr {$x+0.22}] $nmos_y $netname($side,$bit)
    hwire metal1 $nmos_y [expr {$x-1.0}] [expr {$x-0.22}] 0.23
    sd_up [expr {$x-1.0}] $nmos_y $netname($side,F)
    gate_down $x $nmos_y $wn $control
    vwire metal2 [expr {$x-0.4}] [expr {$nmos_y + $wn/2.0 + 0.4}] $bus_y(shield) 0.2
    bus_via shield [expr {$x-0.4}] metal2
    set x [expr {[cap_x $c] + 3.5}]
    place pfet_01v8_lvt SWP$side$bit $x $pmos_y w $wp l 0.35 nf 1 guard 0
    sd_up [expr {$x-0.32}] $pmos_y $netname($side,$bit)
    hwire metal1 $pmos_y [expr {$x+0.32}] [expr {$x+1.0}] 0.23
    sd_up [expr {$x+1.0}] $pmos_y $netname($side,F)
    gate_down $x $pmos_y $wp ${control}B
    vwire metal2 [expr {$x+0.15}] [expr {$pmos_y + $wp/2.0 + 0.4}] $bus_y(shield) 0.2
    bus_via shield [expr {$x+0.15}] metal2
    incr c
  }
}
set c 1
foreach control {T4 T3 T2 T1 T0 HALF} {
  set x [expr {[cap_x $c] - 1.7}]
  place nfet_01v8 INVN$control $x $nmos_y w 0.42 l 0.15 nf 1 guard 0
  sd_down [expr {$x-0.22}] [expr {$x-0.7}] $nmos_y VSS
  sd_down [expr {$x+0.22}] [expr {$x+0.7}] $nmos_y ${control}B
  gate_down $x $nmos_y 0.42 $control
  set x [expr {[cap_x $c] + 0.4}]
  place pfet_01v8 INVP$control $x $pmos_y w 0.84 l 0.15 nf 1 guard 0
  sd_down [expr {$x-0.22}] [expr {$x-0.7}] $pmos_y VDD
  sd_down [expr {$x+0.22}] [expr {$x+0.7}] $pmos_y ${control}B
  gate_down $x $pmos_y 0.84 $control
  incr c
}
set x0 [expr {[cap_x 0] - 0.8}]
set x1 [expr {[cap_x 11] + 6.0}]
ring $x0 [expr {$nmos_y - 3.8}] $x1 [expr {$nmos_y + 3.6}] ps
ring $x0 [expr {$pmos_y - 5.8}] $x1 [expr {$pmos_y + 5.6}] ns
foreach {x y bus} [list [expr {$x0+0.5}] $nmos_y VSS [expr {$x1-0.5}] $pmos_y VDD [expr {$x0+0.5}] [expr {$nmos_y+3.1}] [lindex $upper_buses end-2]] {
  via $x $y locali metal2
  vwire metal2 $x $bus_y($bus) $y 0.3
  bus_via $bus $x metal2
}
foreach name [lsearch -all -inline $upper_buses shield*] { bus_via $name [expr {$x0+0.5}] metal2 }

# buses
foreach name [concat $upper_buses $lower_buses] {
  set xs $bus_xs($name)
  if {[info exists spine_x($name)]} {
    lappend xs $spine_x($name)
    tap $name $bus_y($name) metal3
  }
  if {$name in {VDD VSS}} {
    lappend xs 0
    pin $name metal3 0 [expr {$bus_y($name)-0.2}] 0.6 [expr {$bus_y($name)+0.2}]
  } elseif {$name in $lower_buses} {
    lappend xs $bus_x0
    pin $name metal3 $bus_x0 [expr {$bus_y($name)-0.2}] [expr {$bus_x0+0.6}] [expr {$bus_y($name)+0.2}]
  } elseif {[string match shield* $name]} {
    lappend xs [cap_x 13]
  }
  hwire metal3 $bus_y($name) [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.2)}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# OTA1 compensation and CM sense capacitors above the trim array; both plates rise on metal4 to
# tracks above the row, so that no output wire runs near the summing-node buses below it
set cap_row_y [expr {[cap_y 10] + 19.7}]
set x [expr {$spine_x(SP) + 13.0}]
set cap_nets {}
set cap_track_y 0
foreach name {CC1 CC2 CSP CSN} {
  lassign $cap($name) side top bottom
  lappend cap_nets $top $bottom
  set cap_track_y [expr {max($cap_track_y, $cap_row_y + $side/2 + 2.0)}]
}
set cap_nets [order_nets $cap_nets]
foreach name {CC1 CC2 CSP CSN} {
  lassign $cap($name) side top bottom
  lassign [place cap_mim_m3_1 $name $x $cap_row_y w $side l $side] width height
  set top_x [expr {$x - $width/2 + 0.2 + $side/2}]
  set bottom_x [expr {$x + $width/2 - 0.26}]
  foreach net [list $top $bottom] xs [list $top_x $bottom_x] y0 [list [expr {$cap_row_y + $side/2 - 1.0}] [expr {$cap_row_y + $height/2 - 0.5}]] w {2.0 0.4} {
    set ty [expr {$cap_track_y + [lsearch $cap_nets $net]*0.8}]
    vwire metal4 $xs $y0 [expr {$ty + 0.2}] $w
    via $xs $ty metal3 metal4
    lappend cap_xs($net,$ty) $xs
  }
  set x [expr {$x + $width + 4.0}]
}
foreach index [array names cap_xs] {
  lassign [split $index ,] name ty
  hwire metal3 $ty $spine_x($name) [tcl::mathfunc::max {*}$cap_xs($index)]
  tap $name $ty metal3
}

# substrate ring of the R1 row to the VSS rail
set x [expr {$res_x0 - 3.5}]
via $x [expr {$res_ring_y0 + 0.5}] metal1 metal2
vwire metal2 $x $bus_y(VSS) [expr {$res_ring_y0 + 0.5}] 0.3
via $x $bus_y(VSS) metal2 metal3

# grounded metal4 line between the output spines and SN's
vwire metal4 $shield_x $bus_y(VSS) [tcl::mathfunc::max {*}$spine_y(SN)] 0.4
via $shield_x $bus_y(VSS) metal3 metal4

# spines and the OTA pins on them
foreach name [array names spine_y] {
  set y0 [tcl::mathfunc::min {*}$spine_y($name)]
  set y1 [expr {max([tcl::mathfunc::max {*}$spine_y($name)], $y0 + 0.8)}]
  vwire metal4 $spine_x($name) [expr {$y0 - 0.2}] [expr {$y1 + 0.2}] [expr {$name in {SP SN} ? 0.6 : 0.4}]
  if {$name in {SP SN RXP RXN OP ON OUTP OUTN VCM IBIAS}} {
    pin $name metal4 [expr {$spine_x($name) - 0.2}] [expr {$y1 - 0.4}] [expr {$spine_x($name) + 0.2}] [expr {$y1 + 0.2}]
  }
}

finish_cell paisa_int1_core
