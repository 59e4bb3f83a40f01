# paisa_comp layout: tail and preamplifier, load and output stage, steering switches, Rin row

# devices: W per finger (as the generators take it), L, fingers, pieces, drain gate source
array set mos {
  MT   {nfet_01v8     16  4    16 4 S     IBIAS  VSS}
  MB   {nfet_01v8     16  4    2  2 IBIAS IBIAS  VSS}
  M1   {nfet_01v8_lvt 3   0.15 2  2 A     GP     S}
  M2   {nfet_01v8_lvt 3   0.15 2  2 B     GN     S}
  M10  {nfet_01v8     3   1    1  1 C     C      VSS}
  M11  {nfet_01v8     3   1    1  1 O1    C      VSS}
  MIN  {nfet_01v8     1   0.15 1  1 OUT   O1     VSS}
  MJN  {nfet_01v8     0.5 0.15 1  1 OUTB  OUT    VSS}
  MKN  {nfet_01v8     0.5 0.15 1  1 OUTD  OUTB   VSS}
  M3   {pfet_01v8_lvt 2   0.35 2  2 A     A      VDD}
  M4   {pfet_01v8_lvt 2   0.35 2  2 B     B      VDD}
  M5   {pfet_01v8_lvt 1.7 0.35 2  2 A     B      VDD}
  M6   {pfet_01v8_lvt 1.7 0.35 2  2 B     A      VDD}
  M8   {pfet_01v8_lvt 3   0.35 2  1 C     A      VDD}
  M9   {pfet_01v8_lvt 3   0.35 2  1 O1    B      VDD}
  MIP  {pfet_01v8     2   0.15 1  1 OUT   O1     VDD}
  MJP  {pfet_01v8     1   0.15 1  1 OUTB  OUT    VDD}
  MKP  {pfet_01v8     1   0.15 1  1 OUTD  OUTB   VDD}
  MSW1 {pfet_01v8_lvt 4   0.35 1  1 GP    OUTB   IHYSTP}
  MDP  {pfet_01v8_lvt 2   0.35 1  1 GP    OUTD   GP}
  MBP  {pfet_01v8_lvt 4   0.35 1  1 INP   OUTD   IHYSTP}
  MSW2 {pfet_01v8_lvt 4   0.35 1  1 GN    OUTD   IHYSTN}
  MDN  {pfet_01v8_lvt 2   0.35 1  1 GN    OUTB   GN}
  MBN  {pfet_01v8_lvt 4   0.35 1  1 INN   OUTB   IHYSTN}
}

# Rin units: width, L, upper end, lower end; RD is a dummy tied to the substrate
array set res {
  RIP1 {1p41 36 INP RP1}
  RIP2 {1p41 36 GP  RP1}
  RIP3 {1p41 36 INP RP2}
  RIP4 {1p41 36 GP  RP2}
  RIN1 {1p41 36 INN RN1}
  RIN2 {1p41 36 GN  RN1}
  RIN3 {1p41 36 INN RN2}
  RIN4 {1p41 36 GN  RN2}
  RD   {1p41 36 VSS VSS}
}

# rows bottom up, each island inside its own tap ring; D is an end dummy and - a space between
# groups
# The preamplifier shares its row with the second stage's NMOS and the inverters' NMOS, next to
# the PMOS island, so that A, B, C and O1 run short spines.
# The tail and its diode share two rows with MB in the middle of each, so that the mirror's
# centroids coincide. The preamplifier pair is ABBA and the load is one common-centroid row
# (M3 M4 M5 M6 M6 M5 M4 M3), so that a gradient across the rows moves both sides alike and
# leaves the preamplifier's offset and the load's split unchanged. The steering switches of the
# two sides are drawn as mirror images about the cell's centre line, wires included, so that
# both IHYST paths see the same capacitance at their switch nodes and switch alike. The Rin units
# of both sides are interleaved P N N P P N N P, with vertical bodies as the bias block's RH row,
# so that a gradient along the row moves both inputs' Rin alike and Rin tracks RH.
set islands {
  nfet {{D MT MB MT D} {D MT MB MT D} {D M1 M2 M2 M1 D - D M10 M11 D MIN MJN MKN D}}
  pfet {{D M3 M4 M5 M6 M6 M5 M4 M3 D} {D M8 M9 D MIP MJP MKP D} {D MBP MDP MSW1 MSW2 MDN MBN D}}
  res  {{RD RIP1 RIN1 RIN2 RIP2 RIP3 RIN3 RIN4 RIP4 RD}}
}
set split_row {D MBP MDP MSW1 MSW2 MDN MBN D}

# metal4 spines over the rows, in steps of spine_pitch from the centre line, and the ports on them
# The spines sit over the devices, so that the fast nets A, B, C, O1, OUT, OUTB and OUTD keep their
# tracks short. The twins mirror each other, and OUTB and OUTD have a spine on either side, so
# that the steering switches of both sides reach their gate nets alike.
array set spine_steps {
  IBIAS -9 VSS -8 IHYSTP -7 INP -6 GP -5 OUTD -4 OUTB -3 A -2 C -1 S 0
  O1 1 B 2 GN 5 INN 6 IHYSTN 7 VDD 8 OUT 9
}
set second_spines {OUTD 3 OUTB 4}
array set twin {IHYSTN IHYSTP GN GP INN INP OUTB OUTD OUTD OUTB}
set priority {A VDD B VSS IHYSTP GP INP OUTB OUTD S IBIAS C O1 OUT}
set top_ports {INP INN IHYSTP IHYSTN VDD}
set bottom_ports {IBIAS VSS}

# track and spine pitches are wider than the rules need, to cut the coupling between the fast nets
set track_pitch 1.2
set spine_pitch 1.2
set gap 0.7
set spacer 1.0

source layout/paisa_draw.tcl
start_cell paisa_comp

proc unit_width {unit} {
  global mos res
  if {[info exists res($unit)]} { return 2.6 }
  lassign $mos($unit) model w l nf pieces
  return [expr {($nf/$pieces)*($l + 0.29) + 0.29}]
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

# the generators' gate contacts sit this far below and above the row centre
proc gate_drop {model w} {
  return [expr {$w/2.0 + ([string match pfet* $model] ? 0.32 : 0.275)}]
}

proc row_width {units supply} {
  global gap spacer
  set width 0
  for {set i 0} {$i < [llength $units]} {incr i} {
    if {[lindex $units $i] eq "-"} {
      set width [expr {$width + $spacer}]
    } elseif {[lindex $units $i] eq "D"} {
      lassign [piece $units $i $supply] model w l
      set width [expr {$width + $l + 0.58 + $gap}]
    } else {
      set width [expr {$width + [unit_width [lindex $units $i]] + $gap}]
    }
  }
  return [expr {$width - $gap}]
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

# widest row sets the rings
set widest 0
foreach {kind rows} $islands {
  foreach units $rows { set widest [expr {max($widest, [row_width $units VSS])}] }
}
set ring_x0 0.0
set ring_x1 [expr {$ring_x0 + $widest + 5.0}]
set centre [expr {($ring_x0 + $ring_x1)/2.0}]
foreach {name step} [concat [array get spine_steps] $second_spines] {
  lappend spine_xs($name) [expr {$centre + $step*$spine_pitch}]
}

# supply tracks drop onto the ring on the side or sides that they serve
proc ring_taps {group} {
  global ring_x0 ring_x1
  set taps {}
  if {$group ne "R"} { lappend taps [expr {$ring_x0 + 0.5}] }
  if {$group ne "L"} { lappend taps [expr {$ring_x1 - 0.5}] }
  return $taps
}
proc tap_spine {x y layer} {
  global spine_y
  if {$layer ne "metal4"} { via $x $y $layer metal4 }
  lappend spine_y($x) $y
}

proc rank {name right} {
  global priority twin
  if {$right && [info exists twin($name)]} { set name $twin($name) }
  set k [lsearch $priority $name]
  return [expr {$k < 0 ? [llength $priority] : $k}]
}

# tracks: one segment per net, or per net and side in the split row, packed greedily onto the
# lowest track that it does not overlap; the right half of the split row ranks by its twins, so
# that both halves pack alike
proc pack_tracks {points split exits} {
  global spine_xs centre ring_x1
  array set xs {}
  foreach point $points {
    lassign $point name xp
    set group A
    if {$split} { set group [expr {$xp > $centre ? "R" : "L"}] }
    lappend xs($name,$group) $xp
  }
  set segments {}
  foreach index [array names xs] {
    lassign [split $index ,] name group
    set spines {}
    if {[info exists spine_xs($name)]} {
      foreach x $spine_xs($name) {
        if {$group eq "A" || ($group eq "L") == ($x < $centre)} { lappend spines $x }
      }
    }
    set all [concat $xs($index) $spines]
    if {$name in {VDD VSS}} { set all [concat $all [ring_taps $group]] }
    if {$name in $exits} { lappend all [expr {$ring_x1 + 0.6}] }
    set right [expr {[tcl::mathfunc::min {*}$xs($index)] > $centre}]
    lappend segments [list [rank $name $right] $right $name $group [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] $spines]
  }
  set segments [lsort -integer -index 1 $segments]
  set segments [lsort -integer -index 0 $segments]
  set placed {}
  set result {}
  foreach segment $segments {
    lassign $segment - - name group x0 x1 spines
    set k 0
    while 1 {
      set clash 0
      foreach other $placed {
        lassign $other k2 a b
        if {$k2 == $k && $x0 < $b + 1.0 && $x1 > $a - 1.0} { set clash 1 }
      }
      if {!$clash} break
      incr k
    }
    lappend placed [list $k $x0 $x1]
    lappend result [list $name $group $k $x0 $x1 $spines]
  }
  return $result
}

# draw packed tracks at base + k*step and join each to its points and spines
proc draw_tracks {tracks points base step split} {
  upvar track_y track_y
  global centre
  foreach track $tracks {
    lassign $track name group k x0 x1 spines
    set ty [expr {$base + $k*$step}]
    hwire metal3 $ty [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]
    foreach x $spines { tap_spine $x $ty metal3 }
    if {$name in {VDD VSS}} { foreach x [ring_taps $group] { via $x $ty locali metal3 } }
    set track_y($name) $ty
    foreach point $points {
      lassign $point pname xp yp
      if {$pname ne $name} continue
      if {$split && ($group eq "R") != ($xp > $centre)} continue
      via $xp $yp metal1 metal2
      vwire metal2 $xp $yp $ty 0.2
      via $xp $ty metal2 metal3
    }
  }
}

proc track_count {tracks} {
  set n 0
  foreach track $tracks { set n [expr {max($n, [lindex $track 2] + 1)}] }
  return $n
}

set y_cursor 1.0
set count 0
foreach {kind rows} $islands {
  set supply [expr {$kind eq "pfet" ? "VDD" : "VSS"}]
  set island_y0 $y_cursor
  set strips {}
  foreach units $rows {
    set split [expr {$units eq $split_row}]
    set width [row_width $units $supply]
    set x [expr {$centre - $width/2.0}]
    set hh [half_height $units]

    # pieces and their terminal points, at a provisional row centre of 0
    set upper {}
    set lower {}
    set placements {}
    for {set i 0} {$i < [llength $units]} {incr i} {
      set unit [lindex $units $i]
      incr count
      if {$unit eq "-"} {
        set x [expr {$x + $spacer}]
        continue
      }
      if {[info exists res($unit)]} {
        lassign $res($unit) rw length top bottom
        set xc [expr {$x + 0.8}]
        lappend placements [list res $rw R${unit}_$count $xc $length]
        lappend upper [list $top $xc $length]
        lappend lower [list $bottom $xc $length]
        set x [expr {$x + 2.6}]
        continue
      }
      lassign [piece $units $i $supply] model w l nf d g s
      set pitch [expr {$l + 0.29}]
      set pw [expr {$nf*$pitch + 0.29}]
      set xc [expr {$x + $pw/2}]
      # the right half of the split row is the mirror image of the left, drains and sources swapped
      if {$split && $xc > $centre && $nf % 2} { lassign [list $s $d] d s }
      lappend placements [list mos $model ${unit}_$count $xc $w $l $nf]
      for {set k 0} {$k <= $nf} {incr k} {
        lappend upper [list [expr {$k % 2 ? $d : $s}] [expr {$xc + ($k - $nf/2.0)*$pitch}] 0]
      }
      lappend lower [list $g [expr {$xc - ($nf-1)/2.0*$pitch}] [gate_drop $model $w]]
      set x [expr {$x + $pw + $gap}]
    }
    set exits [expr {"MIP" in $units ? "OUT" : ""}]
    set upper_tracks [pack_tracks $upper $split $exits]
    set lower_tracks [pack_tracks $lower $split {}]
    set y [expr {$y_cursor + [track_count $lower_tracks]*$track_pitch + 0.6 + $hh}]

    # devices
    set up_points {}
    set down_points {}
    foreach p $placements {
      if {[lindex $p 0] eq "res"} {
        lassign $p - rw name xc length
        lassign [place res_high_po_$rw $name $xc $y l $length guard 0] uw uh
        set top_y($xc) [expr {$y + $uh/2 - 1.08}]
        set bottom_y($xc) [expr {$y - $uh/2 + 1.08}]
      } else {
        lassign $p - model name xc w l nf
        place $model $name $xc $y w $w l $l nf $nf guard 0
        set pitch [expr {$l + 0.29}]
        set gate_y [expr {$y - [gate_drop $model $w]}]
        set first [expr {$xc - ($nf-1)/2.0*$pitch}]
        set last [expr {$xc + ($nf-1)/2.0*$pitch}]
        set half [expr {max($l/2 - 0.02, 0.145)}]
        r metal1 [expr {$first - $half}] [expr {$gate_y - 0.115}] [expr {$last + $half}] [expr {$gate_y + 0.115}]

        # the upper contacts are joined too, and their bar is taller than the contacts, because a
        # single contact of a short gate is below the metal1 minimum area
        set top_gate [expr {2*$y - $gate_y}]
        r metal1 [expr {$first - $half}] [expr {$top_gate - 0.115}] [expr {$last + $half}] [expr {$top_gate + 0.235}]
      }
    }
    foreach p $upper {
      lassign $p name xp extra
      set yp [expr {[info exists top_y($xp)] ? $top_y($xp) : $y}]
      lappend up_points [list $name $xp $yp]
    }
    foreach p $lower {
      lassign $p name xp extra
      if {[info exists bottom_y($xp)]} {
        lappend down_points [list $name $xp $bottom_y($xp)]
      } else {
        lappend down_points [list $name $xp [expr {$y - $extra - 0.2}]]
      }
    }
    array unset top_y
    array unset bottom_y

    draw_tracks $upper_tracks $up_points [expr {$y + $hh + 0.6}] $track_pitch $split
    foreach name $exits {
      pin $name metal3 $ring_x1 [expr {$track_y($name) - 0.2}] [expr {$ring_x1 + 0.6}] [expr {$track_y($name) + 0.2}]
    }
    draw_tracks $lower_tracks $down_points [expr {$y - $hh - 0.6}] -$track_pitch $split
    lappend strips [expr {$y + $hh + 0.3}]

    # a supply track closes the channel, so that no signal faces the next row's gate tracks
    set ty [expr {$y + $hh + 0.6 + [track_count $upper_tracks]*$track_pitch}]
    set xs [concat $spine_xs($supply) [ring_taps A]]
    hwire metal3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    foreach x $spine_xs($supply) { tap_spine $x $ty metal3 }
    foreach x [ring_taps A] { via $x $ty locali metal3 }
    set y_cursor [expr {$ty + $track_pitch}]
  }

  # tap strips over the rows keep every device within latch-up reach of a tap
  set tap [expr {$kind eq "pfet" ? "n" : "p"}]
  foreach y $strips {
    r ${tap}sd [expr {$ring_x0 + 0.5}] $y [expr {$ring_x1 - 0.5}] [expr {$y + 0.5}]
    r locali [expr {$ring_x0 + 0.5}] [expr {$y + 0.1}] [expr {$ring_x1 - 0.5}] [expr {$y + 0.4}]
    r ${tap}sc [expr {$ring_x0 + 0.9}] [expr {$y + 0.165}] [expr {$ring_x1 - 0.9}] [expr {$y + 0.335}]
  }
  ring $ring_x0 [expr {$island_y0 - 1.0}] $ring_x1 [expr {$y_cursor + 0.6}] ${tap}s
  set ring_top [expr {$y_cursor + 0.6}]
  set y_cursor [expr {$y_cursor + 3.0}]
}

# spines; the ports run to the top or bottom edge and are labelled there
set top $ring_top
set bottom 0.0
foreach name [array names spine_xs] {
  foreach x $spine_xs($name) {
    if {![info exists spine_y($x)]} { error "spine $name at $x has no tap" }
    set y0 [expr {[tcl::mathfunc::min {*}$spine_y($x)] - 0.2}]
    set y1 [expr {max([tcl::mathfunc::max {*}$spine_y($x)], $y0 + 1.0) + 0.2}]
    if {$name in $top_ports} { set y1 $top }
    if {$name in $bottom_ports} { set y0 $bottom }
    vwire metal4 $x $y0 $y1
  }
}
foreach name $top_ports {
  set x [lindex $spine_xs($name) 0]
  pin $name metal4 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top
}
foreach name $bottom_ports {
  set x [lindex $spine_xs($name) 0]
  pin $name metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.6}]
}

finish_cell paisa_comp
