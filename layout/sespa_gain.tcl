source [file join [file dirname [info script]] sespa_draw.tcl]
start_cell sespa_gain

# device sizes: type, W, L and nf as in the schematic (gain.MNi for the
# sampling and summing-node switches, gain.MNg for the x1 switch and both
# bottom-plate shorts). The nfet switches are drawn one finger a device: at
# L = 0.15 um the generator puts every other gate contact at the bottom,
# where the source tracks run.
array set size {
  gain.MNi   {nfet_01v8_lvt 8 0.15 1}
  gain.MPi   {pfet_01v8_lvt 20 0.35 2}
  gain.MNg   {nfet_01v8_lvt 11 0.15 1}
  gain.MPg   {pfet_01v8_lvt 100 0.35 10}
  gain.MNo   {nfet_01v8_lvt 10 0.15 1}
  gain.MPo   {pfet_01v8_lvt 220 0.35 20}
  gain.C     {cap_mim_m3_1 11 11 1}
}

proc fingers {key source drain gate count {gap ""}} {
  set segments {}
  for {set i 0} {$i < $count} {incr i} {
    set strips [expr {$i % 2 ? [list $drain $source] : [list $source $drain]}]
    lappend segments [list $key 1 $strips [list $gate] [expr {$i == 0 ? $gap : 0.5}]]
  }
  return $segments
}

# capacitor array: a ring of dummies (D) around four rows of five units, rows
# of side p above and below the two rows of side n. Cs1 (S), Cx (X) and Cf (F)
# of each side share their centroid with the other side's.
set pattern {
  {D D D D D D D}
  {D F S X S S D}
  {D S S S S F D}
  {D F X X X S D}
  {D S X S X F D}
  {D D D D D D D}
}
set row_side {"" p n n p ""}
array set plate_net {S bs X bx F out}

# unit pitch: capm.11 keeps metal3 1.34 um from a foreign capm, and each
# channel between columns carries four bottom-plate wires at 0.7 um
set pitch_x 17.0
set pitch_y 12.6
set wire_pitch 0.7
set columns_x [llength [lindex $pattern 0]]
set rows_y [llength $pattern]
proc unit_x {j} { global pitch_x columns_x; expr {($j - ($columns_x - 1) / 2.0) * $pitch_x} }

# the generator's capm spans -6.23 to 4.77 um about its origin and -5.5 to
# 5.5 um, its metal3 -6.43 to 6.43 um, its top plate metal4 -6.035 to
# 4.575 um and the bottom plate's metal4 strip 5.93 to 6.41 um
set capm_half 5.5
set plate_half_x 6.43
set plate_half_y 5.7
set top_left -6.035
set top_right 4.575

# bottom-plate wires: the lower a unit sits, the nearer its wire runs to its
# own column, so no tab crosses a wire
proc wire_x {i j} {
  global wire_pitch
  switch -- $i {
    3 { set k 0; set left $j }
    1 { set k 1; set left $j }
    2 { set k 2; set left [expr {$j - 1}] }
    4 { set k 3; set left [expr {$j - 1}] }
  }
  expr {[unit_x $left] + 7.08 + $k * $wire_pitch}
}

# supply and summing-node columns beside the array
set half_array [expr {[unit_x [expr {$columns_x - 1}]]}]
set vss_x [expr {$half_array + 7.82}]
set vdd_x [expr {$half_array + 8.52}]
set sum_x [expr {$half_array + 10.0}]
set half_width [expr {$sum_x + 2.5}]

# switch rows below the array, side p on the left, mirrored about the centre
set longest_finger 11
set segments_n [concat \
  [fingers gain.MNo vcm outp p1 10] \
  [fingers gain.MNg bxp outp g1 4] \
  [list [folded gain.MNi vinp bxp p1x]] \
  [list [folded gain.MNi vinp bsp p1]] \
  [fingers gain.MNg bsp bsn p2 4] \
  [fingers gain.MNg bxp bxn p2x 4] \
  [list [folded gain.MNi vinn bsn p1]] \
  [list [folded gain.MNi vinn bxn p1x]] \
  [fingers gain.MNg outn bxn g1 4] \
  [fingers gain.MNo outn vcm p1 10]]
set segments_p [list \
  [folded gain.MPo vcm outp p1b] \
  [folded gain.MPg bxp outp g1b] \
  [folded gain.MPi vinp bxp p1xb] \
  [folded gain.MPi vinp bsp p1b] \
  [folded gain.MPg bsp bsn p2b] \
  [folded gain.MPg bxp bxn p2xb] \
  [folded gain.MPi vinn bsn p1b] \
  [folded gain.MPi vinn bxn p1xb] \
  [folded gain.MPg bxn outn g1b] \
  [folded gain.MPo vcm outn p1b]]

# the summing-node resets sit at the row ends, next to the summing-node columns
proc with_resets {segments key gate} {
  global vss_x size
  set reset_width [segment_width $key [lindex $size($key) 3]]
  set gap [expr {$vss_x - 1.0 - [row_content $segments] / 2.0 - $reset_width}]
  set first [lreplace [lindex $segments 0] 4 4 $gap]
  concat [list [folded $key vcmi sump $gate]] [list $first] [lrange $segments 1 end] \
    [list [folded $key vcmi sumn $gate $gap]]
}
set segments_n [with_resets $segments_n gain.MNi p1e]
set segments_p [with_resets $segments_p gain.MPi p1eb]

# metal3 columns of the rows: clocks in complementary pairs about the centre,
# the sampling phases innermost, the early one first because it sets the
# sampling instant of both sides
place_columns {vinp vcm g1 p2x p2 p1x p1 p1e p1eb p1b p1xb p2b p2xb g1b vcmi vinn}
foreach side {-1 1} {
  lappend column_x(vss) [expr {$side * $vss_x}]
}
lappend column_x(vdd) [expr {-$vdd_x}]
lappend column_x(sump) [expr {-$sum_x}]
lappend column_x(sumn) $sum_x

# one column for each unit's bottom plate
for {set i 1} {$i <= 4} {incr i} {
  for {set j 1} {$j <= 5} {incr j} {
    set kind [lindex $pattern $i $j]
    set net $plate_net($kind)[lindex $row_side $i]
    lappend column_x($net) [wire_x $i $j]
  }
}

set ytop [draw_row n $segments_n 0]
set ytop [draw_row p $segments_p [expr {$ytop + $row_gap}]]
draw_columns

# array
set y_bottom_unit [expr {$ytop + 3.0 + $capm_half}]
proc unit_y {i} { global y_bottom_unit pitch_y rows_y; expr {$y_bottom_unit + ($rows_y - 1 - $i) * $pitch_y} }
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
  w [lindex $size(gain.C) 1] l [lindex $size(gain.C) 2] m 1]
for {set i 0} {$i < $rows_y} {incr i} {
  for {set j 0} {$j < $columns_x} {incr j} {
    box values [um [unit_x $j]] [um [unit_y $i]] [um [unit_x $j]] [um [unit_y $i]]
    getcell $cell child 0 0
  }
}

# bottom plates: a tab from the plate to the unit's own wire, which runs down
# to its tracks in the switch rows
for {set i 1} {$i <= 4} {incr i} {
  for {set j 1} {$j <= 5} {incr j} {
    set x [wire_x $i $j]
    set xc [unit_x $j]
    set y [unit_y $i]
    set edge [expr {$x > $xc ? $xc + $plate_half_x : $xc - $plate_half_x}]
    paint_box metal3 $edge [expr {$y - 0.2}] [expr {$x + ($x > $xc ? 0.15 : -0.15)}] [expr {$y + 0.2}]
    set net $plate_net([lindex $pattern $i $j])[lindex $row_side $i]
    set low [lindex [lsort -real $tracks($net)] 0]
    paint_box metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$y + 0.2}]
  }
}

# top plates: a metal4 tab beside each unit, clear of the top-plate contact,
# holds a via4 (drawn 1.2 um square, which Magic fills with one 0.8 um cut)
# under a metal5 strap along its own row, so a strap crosses no unit of the
# other side. The straps of side p run out to the left, those of side n to
# the right, onto a bus down to the summing-node resets.
set via_y 2.8
for {set i 1} {$i <= 4} {incr i} {
  set y [expr {[unit_y $i] + $via_y}]
  set reach {}
  for {set j 1} {$j <= 5} {incr j} {
    set xc [expr {[unit_x $j] - 6.7}]
    paint_box metal4 [expr {$xc - 0.79}] [expr {$y - 0.79}] [expr {[unit_x $j] + $top_left + 0.1}] [expr {$y + 0.79}]
    via via4 $xc $y 0.6
    lappend reach [expr {$xc - 0.79}] [expr {[unit_x $j] + $top_right}]
  }
  set reach [lsort -real $reach]
  if {[lindex $row_side $i] eq "p"} {
    paint_box metal5 [expr {-$sum_x - 0.8}] [expr {$y - 0.8}] [lindex $reach end] [expr {$y + 0.8}]
  } else {
    paint_box metal5 [lindex $reach 0] [expr {$y - 0.8}] [expr {$sum_x + 0.8}] [expr {$y + 0.8}]
  }
}

# summing-node buses from the resets up to the highest strap of their side,
# with the pins on the cell's side edges
foreach {net x i} [list sump [expr {-$sum_x}] 1 sumn $sum_x 2] {
  set y [lindex [lsort -real $tracks($net)] end]
  set y_strap [expr {[unit_y $i] + $via_y}]
  via via3 $x $y 0.2
  via metal4 $x $y 0.7
  via via4 $x $y 0.6
  paint_box metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y_strap + 0.8}]
  box values [um [expr {$x - 0.8}]] [um [expr {$y_strap - 0.8}]] [um [expr {$x + 0.8}]] [um [expr {$y_strap + 0.8}]]
  label $net c metal5
}

# dummies: each top plate shorted to its own bottom plate, the top row and
# both side columns joined on metal3, the bottom row on metal4 over the
# wires, and the side columns tied to the vss columns
for {set i 0} {$i < $rows_y} {incr i} {
  for {set j 0} {$j < $columns_x} {incr j} {
    if {[lindex $pattern $i $j] ne "D"} { continue }
    set xc [unit_x $j]
    set y [unit_y $i]
    paint_box metal4 [expr {$xc + $top_right - 0.1}] [expr {$y - 1.0}] [expr {$xc + 6.0}] [expr {$y + 1.0}]
    if {$i == 0 && $j < $columns_x - 1} {
      paint_box metal3 [expr {$xc + $plate_half_x}] [expr {$y - 0.5}] [expr {[unit_x [expr {$j + 1}]] - $plate_half_x}] [expr {$y + 0.5}]
    }
    if {$i == $rows_y - 1 && $j < $columns_x - 1} {
      paint_box metal4 [expr {$xc + $top_right - 0.1}] [expr {$y - 1.0}] [expr {[unit_x [expr {$j + 1}]] + $top_left + 0.1}] [expr {$y + 1.0}]
    }
    if {$j == 0 || $j == $columns_x - 1} {
      if {$i < $rows_y - 1} {
        paint_box metal3 [expr {$xc - 2.0}] [expr {$y - $plate_half_y}] [expr {$xc + 2.0}] [expr {[unit_y [expr {$i + 1}]] + $plate_half_y}]
      }
      set side [expr {$j == 0 ? -1 : 1}]
      paint_box metal3 [expr {$xc + $side * $plate_half_x}] [expr {$y - 0.5}] [expr {$side * ($vss_x + 0.15)}] [expr {$y + 0.5}]
    }
  }
}
foreach side {-1 1} {
  set low [lindex [lsort -real $tracks(vss)] 0]
  paint_box metal3 [expr {$side * $vss_x - 0.15}] $low [expr {$side * $vss_x + 0.15}] [expr {[unit_y 0] + 0.5}]
}

# pins at the bottom edge, each on its column
set y_pin -1.5
foreach net {vinp vinn vcm vcmi p1e p1eb p1 p1b p1x p1xb p2 p2b p2x p2xb g1 g1b outp outn vdd vss} {
  set x [lindex $column_x($net) 0]
  set low [lindex [lsort -real $tracks($net)] 0]
  paint_box metal3 [expr {$x - 0.15}] $y_pin [expr {$x + 0.15}] $low
  box values [um [expr {$x - 0.15}]] [um $y_pin] [um [expr {$x + 0.15}]] [um [expr {$y_pin + 0.5}]]
  label $net c metal3
}

finish_cell
