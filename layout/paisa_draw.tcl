# Drawing helpers sourced by every layout script, all in um

# a cell is drawn in its own folder under build/layout, cleared first so that every generated
# device is drawn afresh, and its GDS goes to build/layout/CELL.gds
proc start_cell {name} {
  file mkdir build/layout/$name
  cd build/layout/$name
  foreach old [glob -nocomplain *.mag] { file delete $old }
  cellname rename (UNNAMED) $name
  snap internal
}

# quick check and write-out; signoff's DRC and LVS are the verdict
proc finish_cell {name} {
  select top cell
  drc check
  drc catchup
  puts "Magic DRC count: [drc list count total]"
  foreach {message boxes} [drc listall why] { puts "DRC: $message ([llength $boxes])" }
  writeall force
  gds write ../$name.gds
  quit -noprompt
}

proc u {v} { return [expr {round($v*200)}] }


proc r {layer x0 y0 x1 y1} {
  box [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
  paint $layer
}

proc hwire {layer y x0 x1 {w 0.4}} { r $layer $x0 [expr {$y-$w/2.0}] $x1 [expr {$y+$w/2.0}] }
proc vwire {layer x y0 y1 {w 0.4}} { r $layer [expr {$x-$w/2.0}] $y0 [expr {$x+$w/2.0}] $y1 }

# via stack between two metals at (x, y); pads are the cut's enclosure, stretched in y where
# an enclosure rule is directional, so that stubs on adjacent diffusion stripes stay apart
set stack_layers {locali metal1 metal2 metal3 metal4 metal5}
set stack_cuts {mcon via1 via2 via3 via4}
set stack_sizes {0.17 0.26 0.28 0.32 1.18}
set lower_pads {{0.25 0.29} {0.26 0.32} {0.28 0.37} {0.32 0.38} {1.18 1.18}}
set upper_pads {{0.23 0.29} {0.26 0.32} {0.4 0.4} {0.34 0.34} {1.6 1.6}}
set middle_pads {0.29 0.32 0.37 0.5 0.5 1.6}
proc via {x y from to} {
  global stack_layers stack_cuts stack_sizes lower_pads upper_pads middle_pads
  set i0 [lsearch $stack_layers $from]
  set i1 [lsearch $stack_layers $to]
  for {set i $i0} {$i <= $i1} {incr i} {
    set w 0; set h 0
    if {$i > $i0} { lassign [lindex $upper_pads [expr {$i-1}]] w h }
    if {$i < $i1} {
      lassign [lindex $lower_pads $i] w2 h2
      set w [expr {max($w,$w2)}]; set h [expr {max($h,$h2)}]
    }
    if {$i > $i0 && $i < $i1} { set w [expr {max($w, [lindex $middle_pads $i])}]; set h [expr {max($h, [lindex $middle_pads $i])}] }
    r [lindex $stack_layers $i] [expr {$x-$w/2.0}] [expr {$y-$h/2}] [expr {$x+$w/2.0}] [expr {$y+$h/2}]
    if {$i < $i1} {
      set s [expr {[lindex $stack_sizes $i]/2}]
      r [lindex $stack_cuts $i] [expr {$x-$s}] [expr {$y-$s}] [expr {$x+$s}] [expr {$y+$s}]
    }
  }
}

# tap ring, kind ps (substrate) or ns (n-well); li only unless metal is asked for
proc ring {x0 y0 x1 y1 kind {metal 0}} {
  set w 1.0
  foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0+$w}] $x0 [expr {$y1-$w}] $x1 $y1 $x0 $y0 [expr {$x0+$w}] $y1 [expr {$x1-$w}] $y0 $x1 $y1] {
    r ${kind}d $a $b $c $d
    r locali $a $b $c $d
    if {$metal} { r metal1 $a $b $c $d }
  }
  set strips [list 0.15 0.32 ${kind}c]
  if {$metal} { lappend strips 0.68 0.85 mcon }
  foreach {o1 o2 layer} $strips {
    set i0 [expr {$x0+$o1}]; set i1 [expr {$x1-$o1}]; set j0 [expr {$y0+$o1}]; set j1 [expr {$y1-$o1}]
    set k0 [expr {$x0+$o2}]; set k1 [expr {$x1-$o2}]; set l0 [expr {$y0+$o2}]; set l1 [expr {$y1-$o2}]
    r $layer $i0 $j0 $i1 $l0
    r $layer $i0 $l1 $i1 $j1
    r $layer $i0 $j0 $k0 $j1
    r $layer $k1 $j0 $i1 $j1
  }
  if {$kind eq "ns"} { r nwell [expr {$x0-0.2}] [expr {$y0-0.2}] [expr {$x1+0.2}] [expr {$y1+0.2}] }
}

# place a kit device centred at (x, y)
proc place {device name x y args} {
  box 0 0 0 0
  eval magic::gencell sky130::sky130_fd_pr__$device $name $args
  select cell $name
  set b [box values]
  set llx [expr {[u $x] - ([lindex $b 2]-[lindex $b 0])/2}]
  set lly [expr {[u $y] - ([lindex $b 3]-[lindex $b 1])/2}]
  move to $llx $lly
  select clear
  return [list [expr {([lindex $b 2]-[lindex $b 0])/200.0}] [expr {([lindex $b 3]-[lindex $b 1])/200.0}]]
}

proc pin {name layer x0 y0 x1 y1} {
  r $layer $x0 $y0 $x1 $y1
  box [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
  label $name c $layer
  port make
}

# a MOS of nf fingers with its left edge at x, gate contacts joined below the fingers
# Returns its width and its terminal points: each source and drain strip up, the gate bar down.
proc fingers {model name x y w l nf d g s} {
  set pitch [expr {$l + 0.29}]
  set width [expr {$nf*$pitch + 0.29}]
  set xc [expr {$x + $width/2}]
  place $model $name $xc $y w $w l $l nf $nf guard 0
  set points {}
  for {set k 0} {$k <= $nf} {incr k} {
    set xs [expr {$xc + ($k - $nf/2.0)*$pitch}]
    lappend points [list [expr {$k % 2 ? $d : $s}] $xs $y up]
  }
  set gate_y [expr {$y - $w/2.0 - 0.275}]
  set first [expr {$xc - ($nf-1)/2.0*$pitch}]
  set last [expr {$xc + ($nf-1)/2.0*$pitch}]
  r metal1 [expr {$first - $l/2 + 0.02}] [expr {$gate_y - 0.115}] [expr {$last + $l/2 - 0.02}] [expr {$gate_y + 0.115}]
  lappend points [list $g $first [expr {$gate_y - 0.2}] down]
  return [list $width $points]
}
