# paisa_dac layout: input complements, break-before-make drivers, reference transmission gates

source layout/paisa_draw.tcl
start_cell paisa_dac

# The cell is drawn about its vertical centre line, x = 0 below; the YP side sits left of it and the
# YN side right, each a mirror of the other, so that both outputs see the same wiring to VREFP and
# VREFN and the selp and seln drivers reach their gates over wires of equal length.
set centre 10.1
set half 9.9
set pitch 0.48
proc ax {x} { global centre; return [expr {$centre + $x}] }
proc R {layer x0 y0 x1 y1} { r $layer [ax $x0] $y0 [ax $x1] $y1 }
proc V {x y from to} { via [ax $x] $y $from $to }

# metal3 track heights in each band between the rows
array set slot_y {
  A0,a 1.3 A0,b 2.1
  A2,VREFP 5.8 A2,Y 6.6 A2,VREFN 7.4
  B2,a 15.0 B2,b 15.8 B2,sel 16.6 B2,dtn 17.4 B2,D 18.2 B2,VDD 19.0
  B4,EN 25.2 B4,left 26.2 B4,right 26.2
  C2,VSS 35.6 C2,sel 36.4 C2,sbl 37.2 C2,dtn 38.0 C2,D 38.8
}

# track of each net in a band; a pair of tracks, left then right, for the nets that twist at the
# centre line, and for the gate band's short pieces, which share one height
array set track_of {
  A0,selp {a b} A0,seln {b a}
  A2,VREFP VREFP A2,VREFN VREFN A2,YP Y A2,YN Y
  B2,selp_b {a b} B2,seln_b {b a} B2,selp sel B2,seln sel B2,dt dtn B2,dn dtn B2,D D B2,VDD VDD
  B4,EN EN
  C2,VSS VSS C2,selp sel C2,seln sel C2,selp_b sbl C2,seln_b sbl C2,dt dtn C2,dn dtn C2,D D
}
proc track {band net x} {
  global track_of
  if {[info exists track_of($band,$net)]} {
    set t $track_of($band,$net)
  } elseif {$band eq "B4"} {
    set t {left right}
  } else {
    error "no track for $net in band $band"
  }
  if {[llength $t] == 2} { set t [lindex $t [expr {$x < 0 ? 0 : 1}]] }
  return $t
}
proc point {band net x} {
  global points slot_y
  set t [track $band $net $x]
  lappend points($band,$t,$net) $x
  return $slot_y($band,$t)
}

# terminal stub: metal1 to metal2 at the contact, metal2 to the track, metal2 to metal3 there
proc stub {band net x y} {
  set ty [point $band $net $x]
  V $x $y metal1 metal2
  vwire metal2 [ax $x] $y $ty [expr {abs($ty - $y) < 0.6 ? 0.28 : 0.2}]
  V $x $ty metal2 metal3
}

# metal4 spine joining a net's tracks in several bands
proc spine {net x bands {y_end ""}} {
  global spine_ys
  set ys {}
  foreach band $bands {
    set ty [point $band $net $x]
    V $x $ty metal3 metal4
    lappend ys $ty
  }
  if {$y_end ne ""} { lappend ys $y_end }
  vwire metal4 [ax $x] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Two nets that cross the centre line change tracks there: the first crosses on metal2, the
# second on metal3, and both run the same length on each track.
proc twist {band first second} {
  global slot_y
  set ya $slot_y($band,a)
  set yb $slot_y($band,b)
  V -0.8 $ya metal2 metal3
  vwire metal2 [ax -0.8] $ya $yb 0.3
  hwire metal2 $yb [ax -0.8] [ax 0.8] 0.3
  V 0.8 $yb metal2 metal3
  point $band $first -0.8
  point $band $first 0.8
  vwire metal3 [ax 0] $ya $yb 0.4
  global points
  lappend points($band,a,$second) 0
  lappend points($band,b,$second) 0
}

# one transistor: strip nets left to right ("-" for a strip joined in metal1 only), gate net, and
# the side that its drains and sources leave on; the gate leaves on the other side. Multi-finger
# gates at L = 0.15 are contacted on alternate ends, so both ends get a bar and a jumper joins them
# on the outer side.
proc mos {name model x y w nf strips gate sd_side sd_band gate_band} {
  global pitch
  place $model $name [ax $x] $y w $w l 0.15 nf $nf guard 0
  set offset [expr {[string match nfet* $model] ? 0.275 : 0.32}]
  set step [expr {$nf == 1 ? 0.44 : $pitch}]
  for {set k 0} {$k <= $nf} {incr k} {
    set net [lindex $strips $k]
    if {$net ne "-"} { stub $sd_band $net [expr {$x + ($k - $nf/2.0)*$step}] $y }
  }
  set bar [expr {$w/2.0 + $offset}]
  if {$nf > 1} {
    set outer [expr {$x < 0 ? -1 : 1}]
    set jumper [expr {$x + $outer*($nf/2.0*$pitch + 0.4)}]
    set first [expr {$x - ($nf-1)/2.0*$pitch - 0.145}]
    set last [expr {$x + ($nf-1)/2.0*$pitch + 0.145}]
    foreach side {-1 1} {
      R metal1 [expr {min($first, $jumper-0.115)}] [expr {$y + $side*$bar - 0.115}] [expr {max($last, $jumper+0.115)}] [expr {$y + $side*$bar + 0.115}]
    }
    R metal1 [expr {$jumper-0.115}] [expr {$y-$bar}] [expr {$jumper+0.115}] [expr {$y+$bar}]
  }
  # single fingers are contacted at both ends; the unused end gets metal1 enough for its area
  if {$nf == 1} {
    set far [expr {$sd_side eq "up" ? $y + $bar : $y - $bar}]
    R metal1 [expr {$x - 0.25}] [expr {$far - 0.115}] [expr {$x + 0.25}] [expr {$far + 0.115}]
  }
  set gate_y [expr {$sd_side eq "up" ? $y - $bar - 0.2 : $y + $bar + 0.2}]
  if {$gate ne "-"} { stub $gate_band $gate $x $gate_y }
  return $gate_y
}

# rows: TG NMOS, TG PMOS, logic PMOS, logic NMOS
set tg_nmos_y 3.4
set tg_pmos_y 11.8
set logic_pmos_y 21.5
set logic_nmos_y 31.5
set top 40.3

# output transmission gates: outer ones to VREFP, inner ones to VREFN, mirrored about the centre
# line so that YP and YN see the same gates, tracks and reference feeds
foreach {x out nmos_name pmos_name gate gate_b ref} {
  -6.4 YP XMNPP XMPPP selp selp_b VREFP
  -2.4 YP XMNNP XMPNP seln seln_b VREFN
   2.4 YN XMNNN XMPNN selp selp_b VREFN
   6.4 YN XMNPN XMPPN seln seln_b VREFP
} {
  mos $nmos_name nfet_01v8 $x $tg_nmos_y 2.5 2 [list $ref $out $ref] $gate up A2 A0
  mos $pmos_name pfet_01v8 $x $tg_pmos_y 4 6 [list $ref $out $ref $out $ref $out $ref] $gate_b down A2 B2
}

# logic rows; each half is the mirror of the other, with the NAND of a side, its output inverter and
# the cross-coupled input all at mirrored places, so that selp and seln switch alike
foreach {sign dx sel sel_b other_b nand_in} {-1 dt selp selp_b seln_b dt 1 dn seln seln_b selp_b dn} {
  set x1 [expr {$sign*2.8}]
  set x2 [expr {$sign*4.0}]
  set x3 [expr {$sign*5.2}]
  set xd [expr {$sign*7.0}]
  set suffix [expr {$sign < 0 ? "P" : "N"}]
  foreach {name x gate} [list XMPS${suffix}1 $x1 $nand_in XMPS${suffix}2 $x2 EN XMPS${suffix}3 $x3 $other_b] {
    set strips [expr {$sign < 0 ? [list $sel_b VDD] : [list VDD $sel_b]}]
    mos $name pfet_01v8 $x $logic_pmos_y 4 1 $strips $gate down B2 B4
  }
  mos XMPS${suffix}D pfet_01v8 $xd $logic_pmos_y 4 1 [expr {$sign < 0 ? [list $sel VDD] : [list VDD $sel]}] $sel_b down B2 B4

  # series NMOS of the NAND, internal nodes joined in metal1
  mos XMNS${suffix}1 nfet_01v8 $x1 $logic_nmos_y 6 1 [expr {$sign < 0 ? [list - $sel_b] : [list $sel_b -]}] $nand_in up C2 B4
  mos XMNS${suffix}2 nfet_01v8 $x2 $logic_nmos_y 6 1 {- -} EN up C2 B4
  mos XMNS${suffix}3 nfet_01v8 $x3 $logic_nmos_y 6 1 [expr {$sign < 0 ? {VSS -} : {- VSS}}] $other_b up C2 B4
  foreach {a b} [list $x1 $x2 $x2 $x3] {
    set xa [expr {$sign*(abs($a) + 0.22)}]
    set xb [expr {$sign*(abs($b) - 0.22)}]
    R metal1 [expr {min($xa,$xb)}] [expr {$logic_nmos_y - 0.3}] [expr {max($xa,$xb)}] [expr {$logic_nmos_y + 0.3}]
  }
  mos XMNS${suffix}D nfet_01v8 $xd $logic_nmos_y 2 1 [expr {$sign < 0 ? [list $sel VSS] : [list VSS $sel]}] $sel_b up C2 B4

  # driver outputs to the TG NMOS gates, NAND outputs to the driver and the other NAND
  spine $sel [expr {$sign*7.8}] {C2 B2 A0}
  spine $sel_b $xd {B2 B4 C2}
  spine $other_b $x3 {B2 B4}
  spine $dx [expr {$sign*2.6}] {B2 B4 C2}
}

# input complements: inverter for dn, always-on pass gate for dt, which matches its delay. MNDN is
# 3 um and MPDT 2 um so that, with the drawn wiring, both sides make alike after BS rises and falls.
mos XMPDN pfet_01v8 1.0 $logic_pmos_y 1 1 {VDD dn} D down B2 B4
mos XMNDN nfet_01v8 1.0 $logic_nmos_y 3 1 {VSS dn} D up C2 B4
mos XMPDT pfet_01v8 -1.0 $logic_pmos_y 2 1 {dt D} VSS down B2 B4
set gate_y [mos XMNDT nfet_01v8 -1.0 $logic_nmos_y 0.5 1 {dt D} - up C2 B4]

# the pass gate's NMOS gate goes left in metal1 to a VDD spine, clear of its PMOS gate's VSS stub
R metal1 -1.8 [expr {$gate_y + 0.2 - 0.115}] -1.0 [expr {$gate_y + 0.2 + 0.115}]
stub B4 VDD -1.8 [expr {$gate_y + 0.2}]
spine VDD -1.8 {B2 B4}
spine VSS -1.0 {B4 C2}

# pins D and EN leave at the top
spine D 0.8 {B2 B4 C2} [expr {$top - 0.2}]
spine EN 0 {B4} [expr {$top - 0.2}]
pin D metal4 [ax 0.6] [expr {$top - 0.6}] [ax 1.0] $top
pin EN metal4 [ax -0.2] [expr {$top - 0.6}] [ax 0.2] $top

twist A0 selp seln
twist B2 selp_b seln_b

# Both references are fed on the centre line, VREFP on metal4 and VREFN on metal5 above it, so
# that neither output is nearer the feed of a reference than the other.
V 0 $slot_y(A2,VREFP) metal3 metal4
point A2 VREFP 0
vwire metal4 [ax 0] 0 [expr {$slot_y(A2,VREFP) + 0.2}]
V 0 $slot_y(A2,VREFN) metal3 metal5
point A2 VREFN 0
vwire metal5 [ax 0] 0 [expr {$slot_y(A2,VREFN) + 0.8}] 1.6
pin VREFP metal4 [ax -0.2] 0 [ax 0.2] 0.6
pin VREFN metal5 [ax -0.8] 0 [ax 0.8] 1.6

# tap rings: substrate under the TG NMOS, n-well over both PMOS rows, substrate under the logic NMOS
ring [ax -$half] 0 [ax $half] 7.0 ps 1
ring [ax -$half] 7.7 [ax $half] 25.5 ns 1
ring [ax -$half] 26.3 [ax $half] $top ps 1

# supplies: VDD track to the n-well ring, VSS track to the upper ring and down metal4 at both
# edges to the lower ring
set edge [expr {$half - 0.5}]
foreach x [list -$edge $edge] {
  V $x $slot_y(B2,VDD) metal1 metal3
  point B2 VDD $x
  V $x $slot_y(C2,VSS) metal1 metal4
  point C2 VSS $x
  V $x 0.5 metal1 metal4
  vwire metal4 [ax $x] 0.3 [expr {$slot_y(C2,VSS) + 0.2}]
}
foreach {band net} {B2 VDD C2 VSS A2 YP} { point $band $net -$half }
point A2 YN $half

# tracks, each over the span of its points
foreach index [array names points] {
  lassign [split $index ,] band t net
  set xs $points($index)
  set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
  set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
  # a lone via stack is stretched upright to the metal3 minimum area
  hwire metal3 $slot_y($band,$t) [ax $x0] [ax $x1] [expr {max(0.4, 0.25/($x1 - $x0))}]
}

pin VDD metal3 0 [expr {$slot_y(B2,VDD) - 0.2}] 0.6 [expr {$slot_y(B2,VDD) + 0.2}]
pin VSS metal3 0 [expr {$slot_y(C2,VSS) - 0.2}] 0.6 [expr {$slot_y(C2,VSS) + 0.2}]
pin YP metal3 0 [expr {$slot_y(A2,Y) - 0.2}] 0.6 [expr {$slot_y(A2,Y) + 0.2}]
pin YN metal3 [ax [expr {$half - 0.4}]] [expr {$slot_y(A2,Y) - 0.2}] [ax [expr {$half + 0.2}]] [expr {$slot_y(A2,Y) + 0.2}]

finish_cell paisa_dac
