source [file join [file dirname [info script]] sespa_draw.tcl]
start_cell sespa_gain

# device sizes: type, W, L and nf as in the schematic (gain.MNi for the
# sampling and summing-node switches, gain.MNg for the x1 switch and both
# bottom-plate shorts). The nfet switches are drawn one finger a device: at
# L = 0.15 um the generator puts every other gate contact at the bottom,
# where the source tracks run. The pfet bottom-plate shorts are drawn as two
# halves of gain.MPg, one on each side of the centre line.
array set size {
  gain.MNi   {nfet_01v8_lvt 8 0.15 1}
  gain.MPi   {pfet_01v8_lvt 20 0.35 2}
  gain.MNg   {nfet_01v8_lvt 11 0.15 1}
  gain.MPg   {pfet_01v8_lvt 100 0.35 10}
  gain.MPh   {pfet_01v8_lvt 50 0.35 5}
  gain.MNo   {nfet_01v8_lvt 10 0.15 1}
  gain.MPo   {pfet_01v8_lvt 220 0.35 20}
  gain.C     {cap_mim_m3_1 11 11 1}
}

# The cell is drawn as its left half and mirrored about x = 0, with the nets
# of side p and side n exchanged, so that every net of one side sees the
# same surroundings as its twin.
array set twin {
  sump sumn sumn sump bsp bsn bsn bsp bxp bxn bxn bxp
  outp outn outn outp vinp vinn vinn vinp
}
proc twin_of {net} {
  global twin
  expr {[info exists twin($net)] ? $twin($net) : $net}
}

proc fingers {key source drain gate count {gap ""}} {
  set segments {}
  for {set i 0} {$i < $count} {incr i} {
    set strips [expr {$i % 2 ? [list $drain $source] : [list $source $drain]}]
    lappend segments [list $key 1 $strips [list $gate] [expr {$i == 0 ? $gap : 0.5}]]
  }
  return $segments
}

proc mirrored {segment gap} {
  lassign $segment key split strips gates
  set swapped {}
  foreach net [lreverse $strips] { lappend swapped [twin_of $net] }
  list $key $split $swapped [lreverse $gates] $gap
}

# a row from its left half, the right half being its mirror image
proc mirrored_row {half} {
  set right {}
  set count [llength $half]
  for {set k $count} {$k > 0} {incr k -1} {
    set gap [expr {$k == $count ? 1.0 : [lindex $half $k 4]}]
    lappend right [mirrored [lindex $half [expr {$k - 1}]] $gap]
  }
  concat $half $right
}

# capacitor array: four columns of five units inside a ring of dummies. Each
# row holds two units of one side on the left and their twins of the other
# side on the right; side p takes the left half of rows 1 to 3 and the right
# half of rows 4 and 5, so that the sides meet across one row boundary only.
# Units of the left half, outer column first: Cs1 (S), Cx (X) and Cf (F).
set half_pattern {{} {S S} {X F} {S X} {X F} {S S}}
set left_side {"" p p p n n}
set rows_y 7
set columns_x 6
array set plate_net {S bs X bx F out}

# unit pitch: capm.11 keeps metal3 1.34 um from a foreign capm, and each
# channel between columns carries up to five bottom-plate wires at 0.7 um.
# The centre channel is wider by centre_gap for the summing-node columns.
set pitch_x 17.7
set pitch_y 12.6
set wire_pitch 0.7
set centre_gap 8.0
proc unit_x {j} {
  global pitch_x columns_x centre_gap
  set x [expr {($j - ($columns_x - 1) / 2.0) * $pitch_x}]
  expr {$x + ($x < 0 ? -$centre_gap : $centre_gap) / 2.0}
}

# the generator's capm spans -6.23 to 4.77 um about its origin and -5.5 to
# 5.5 um, its metal3 -6.43 to 6.43 um, its top plate metal4 -6.035 to
# 4.575 um and the bottom plate's metal4 strip 5.93 to 6.41 um; the units
# of the right half are mirrored
set capm_half 5.5
set plate_half_x 6.43
set plate_half_y 5.7
set top_left -6.035
set top_right 4.575

# bottom-plate wires of the left half: the channel (by its left column) and
# the slot in it. A unit wired to its left keeps the slots nearest its own
# column for the lower rows, and so does one wired to its right, so no tab
# crosses a wire.
array set lane {
  1,1 {0 2}  3,1 {0 3}  5,1 {0 4}
  2,1 {1 1}  4,1 {1 0}
  1,2 {1 2}  3,2 {1 3}  5,2 {1 4}
  2,2 {2 1}  4,2 {2 0}
}
proc wire_x {i j} {
  global lane wire_pitch
  lassign $lane($i,$j) left slot
  expr {[unit_x $left] + 7.08 + $slot * $wire_pitch}
}

# supply columns beside the array. In the centre channel, the inner
# summing-node column of each side of the centre line runs from its reset to
# the straps of rows 1 to 3, the outer one from the joints under the array
# to the straps of rows 4 and 5.
set half_array [expr {-[unit_x 0]}]
set vss_x [expr {$half_array + 7.82}]
set vdd_x [expr {$half_array + 8.52}]
set half_width [expr {$vdd_x + 2.0}]
set inner_x 1.7
set outer_x 3.5

# switch rows below the array, side p on the left, the summing-node resets
# innermost
set longest_finger 11
set half_n [concat \
  [fingers gain.MNo vcm outp p1 10] \
  [fingers gain.MNg bxp outp g1 4] \
  [list [folded gain.MNi vinp bxp p1x]] \
  [list [folded gain.MNi vinp bsp p1]] \
  [fingers gain.MNg bsp bsn p2 2] \
  [fingers gain.MNg bxp bxn p2x 2] \
  [list [folded gain.MNi vcmi sump p1e]]]
set half_p [list \
  [folded gain.MPo vcm outp p1b] \
  [folded gain.MPg bxp outp g1b] \
  [folded gain.MPi vinp bxp p1xb] \
  [folded gain.MPi vinp bsp p1b] \
  [folded gain.MPh bsp bsn p2b] \
  [folded gain.MPh bxp bxn p2xb] \
  [folded gain.MPi vcmi sump p1eb]]
set segments_n [mirrored_row $half_n]
set segments_p [mirrored_row $half_p]

# source tracks: the twins of one-sided nets share a level. The nets that
# cross the centre line lie between vcm and vcmi in the opposite order in
# the two rows, so that each of them meets the same neighbours as its twin.
set levels_n {{sump sumn} outp bxp bsp vcm bsn bxn outn {vinp vinn} vcmi vss}
set levels_p {{sump sumn} outn bxn bsn vcm bsp bxp outp {vinp vinn} vcmi vdd}

# metal3 columns of the rows: every clock and reference twice, in mirrored
# groups under the inner array columns, the sampling phases innermost
set group {vinp vcm vcmi g1 g1b p2x p2xb p2 p2b p1x p1xb p1 p1b p1e p1eb}
set group_x [expr {-[unit_x 2]}]
foreach side {-1 1} {
  set index 0
  foreach net $group {
    set x [expr {$group_x - ([llength $group] - 1) / 2.0 * $column_pitch + $index * $column_pitch}]
    if {$side > 0} { set net [twin_of $net] }
    lappend column_x($net) [expr {$side * $x}]
    incr index
  }
}
foreach side {-1 1} {
  lappend column_x(vss) [expr {$side * $vss_x}]
  lappend column_x(vdd) [expr {$side * $vdd_x}]
}
lappend column_x(sump) [expr {-$inner_x}]
lappend column_x(sumn) $inner_x

# one column for each unit's bottom plate
proc unit_net {i j mirror} {
  global half_pattern left_side plate_net
  set net $plate_net([lindex $half_pattern $i [expr {$j - 1}]])[lindex $left_side $i]
  expr {$mirror < 0 ? [twin_of $net] : $net}
}
foreach mirror {1 -1} {
  for {set i 1} {$i <= 5} {incr i} {
    for {set j 1} {$j <= 2} {incr j} {
      lappend column_x([unit_net $i $j $mirror]) [expr {$mirror * [wire_x $i $j]}]
    }
  }
}

set track_levels $levels_n
set ytop_n [draw_row n $segments_n 0]
set track_levels $levels_p
set ytop [draw_row p $segments_p [expr {$ytop_n + $row_gap}]]

# the summing nodes leave the rows on metal4, not in metal3 columns
unset column_x(sump) column_x(sumn)
draw_columns

# array, above the two summing-node joints
set joint_y [list [expr {$ytop + 2.5}] [expr {$ytop + 5.7}]]
set y_bottom_unit [expr {$ytop + 13.2}]
proc unit_y {i} { global y_bottom_unit pitch_y rows_y; expr {$y_bottom_unit + ($rows_y - 1 - $i) * $pitch_y} }
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
  w [lindex $size(gain.C) 1] l [lindex $size(gain.C) 2] m 1]
for {set i 0} {$i < $rows_y} {incr i} {
  for {set j 0} {$j < $columns_x} {incr j} {
    box values [um [unit_x $j]] [um [unit_y $i]] [um [unit_x $j]] [um [unit_y $i]]
    if {$j < $columns_x / 2} {
      getcell $cell child 0 0
    } else {
      getcell $cell h child 0 0
    }
  }
}

# each side of the centre line in the left half's coordinates, x times mirror
set via_y 2.8
set y_pin -1.5
foreach mirror {1 -1} {

  # bottom plates: a tab from the plate to the unit's own wire, which runs
  # down to its tracks in the switch rows
  for {set i 1} {$i <= 5} {incr i} {
    for {set j 1} {$j <= 2} {incr j} {
      set x [wire_x $i $j]
      set xc [unit_x $j]
      set y [unit_y $i]
      set edge [expr {$x > $xc ? $xc + $plate_half_x : $xc - $plate_half_x}]
      paint_box metal3 [expr {$mirror * $edge}] [expr {$y - 0.2}] [expr {$mirror * ($x + ($x > $xc ? 0.15 : -0.15))}] [expr {$y + 0.2}]
      set low [lindex [lsort -real $tracks([unit_net $i $j $mirror])] 0]
      paint_box metal3 [expr {$mirror * ($x - 0.15)}] $low [expr {$mirror * ($x + 0.15)}] [expr {$y + 0.2}]
    }
  }

  # top plates: a metal4 tab beside each unit, clear of the top-plate
  # contact, holds a via4 (drawn 1.2 um square, which Magic fills with one
  # 0.8 um cut) under a metal5 strap along its own half row, in to the
  # summing-node column of its net in the centre channel
  for {set i 1} {$i <= 5} {incr i} {
    set y [expr {[unit_y $i] + $via_y}]
    set reach {}
    for {set j 1} {$j <= 2} {incr j} {
      set xc [expr {[unit_x $j] - 6.7}]
      paint_box metal4 [expr {$mirror * ($xc - 0.79)}] [expr {$y - 0.79}] [expr {$mirror * ([unit_x $j] + $top_left + 0.1)}] [expr {$y + 0.79}]
      via via4 [expr {$mirror * $xc}] $y 0.6
      lappend reach [expr {$xc - 0.8}]
    }
    set outer_end [lindex [lsort -real $reach] 0]
    set bus [expr {[lindex $left_side $i] eq "p" ? $inner_x : $outer_x}]
    paint_box metal5 [expr {$mirror * $outer_end}] [expr {$y - 0.8}] [expr {-$mirror * ($bus - 0.8)}] [expr {$y + 0.8}]
    via metal4 [expr {-$mirror * $bus}] $y 0.7
    via via4 [expr {-$mirror * $bus}] $y 0.6
  }

  # inner summing-node column: from the pin through both rows' tracks up to
  # the straps of rows 1 to 3
  set x [expr {-$mirror * $inner_x}]
  set net [expr {$mirror > 0 ? "sump" : "sumn"}]
  set ys [lsort -real $tracks($net)]
  foreach y $ys {
    via metal3 $x $y 0.3
    via2 $x $y
    via via3 $x $y 0.2
  }
  set y_strap [expr {[unit_y [lsearch $left_side p]] + $via_y}]
  paint_box metal4 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {$y_strap + 0.7}]
  paint_box metal3 [expr {$x - 0.15}] $y_pin [expr {$x + 0.15}] [lindex $ys 0]
  box values [um [expr {$x - 0.15}]] [um $y_pin] [um [expr {$x + 0.15}]] [um [expr {$y_pin + 0.5}]]
  label $net c metal3

  # the clock tracks of each row pass under it: a metal3 shield between
  # them, tied to the ring just above those tracks
  foreach {row_top clocks} [list $ytop_n {p1e p1 p1x p2 p2x g1} $ytop {p1eb p1b p1xb p2b p2xb g1b}] {
    set low $row_top
    foreach clock $clocks { set low [expr {min($low, [lindex [lsort -real $tracks($clock)] 0])}] }
    set y_ring [expr {$row_top - $band / 2.0}]
    paint_box metal3 [expr {$x - 0.5}] [expr {$low - 0.45}] [expr {$x + 0.5}] [expr {$y_ring + 0.2}]
    via1 $x $y_ring
    via metal2 $x $y_ring 0.2
    via2 $x $y_ring
  }

  # outer summing-node column: from the joints up to the straps of rows 4
  # and 5
  set x [expr {-$mirror * $outer_x}]
  set y_strap [expr {[unit_y [lsearch $left_side n]] + $via_y}]
  paint_box metal4 [expr {$x - 0.3}] [expr {[lindex $joint_y 0] - 0.7}] [expr {$x + 0.3}] [expr {$y_strap + 0.7}]
}

# joints under the array: each summing node joins its inner column on one
# side of the centre line to its outer column on the other on metal5,
# crossing over the other node's inner column
foreach {net y} [list sump [lindex $joint_y 0] sumn [lindex $joint_y 1]] {
  set mirror [expr {$net eq "sump" ? 1 : -1}]
  set x1 [expr {-$mirror * $inner_x}]
  set x2 [expr {$mirror * $outer_x}]
  paint_box metal5 [expr {$x1 - $mirror * 0.8}] [expr {$y - 0.8}] [expr {$x2 + $mirror * 0.8}] [expr {$y + 0.8}]
  foreach x [list $x1 $x2] {
    via metal4 $x $y 0.7
    via via4 $x $y 0.6
  }
}

# dummies: each top plate shorted to its own bottom plate, the top row
# joined on metal3, each half of the bottom row on metal4 over the wires,
# and the side columns tied to the vss columns
for {set i 0} {$i < $rows_y} {incr i} {
  for {set j 0} {$j < $columns_x} {incr j} {
    if {$i > 0 && $i < $rows_y - 1 && $j > 0 && $j < $columns_x - 1} { continue }
    set mirror [expr {$j < $columns_x / 2 ? 1 : -1}]
    set xc [unit_x $j]
    set y [unit_y $i]
    paint_box metal4 [expr {$xc + $mirror * ($top_right - 0.1)}] [expr {$y - 1.0}] [expr {$xc + $mirror * 6.0}] [expr {$y + 1.0}]
    if {$j == 0 || $j == $columns_x - 1} {
      if {$i < $rows_y - 1} {
        paint_box metal3 [expr {$xc - 2.0}] [expr {$y - $plate_half_y}] [expr {$xc + 2.0}] [expr {[unit_y [expr {$i + 1}]] + $plate_half_y}]
      }
      set side [expr {$j == 0 ? -1 : 1}]
      paint_box metal3 [expr {$xc + $side * $plate_half_x}] [expr {$y - 0.5}] [expr {$side * ($vss_x + 0.15)}] [expr {$y + 0.5}]
    }
  }
}
set edge_x [unit_x [expr {$columns_x - 1}]]
paint_box metal3 [expr {-$edge_x + $plate_half_x}] [expr {[unit_y 0] - 0.5}] [expr {$edge_x - $plate_half_x}] [expr {[unit_y 0] + 0.5}]
foreach side {-1 1} {
  paint_box metal4 [expr {$side * ($edge_x - $top_right + 0.1)}] [expr {[unit_y [expr {$rows_y - 1}]] - 1.0}] \
    [expr {$side * (-[unit_x 2] + 6.0)}] [expr {[unit_y [expr {$rows_y - 1}]] + 1.0}]
}
foreach side {-1 1} {
  set low [lindex [lsort -real $tracks(vss)] 0]
  paint_box metal3 [expr {$side * $vss_x - 0.15}] $low [expr {$side * $vss_x + 0.15}] [expr {[unit_y 0] + 0.5}]
}

# pins at the bottom edge, on every column of a shared net and on the
# bottom-plate wire of each output on its own side of the centre line
foreach net {vinp vinn vcm vcmi p1e p1eb p1 p1b p1x p1xb p2 p2b p2x p2xb g1 g1b outp outn vdd vss} {
  set low [lindex [lsort -real $tracks($net)] 0]
  set columns $column_x($net)
  if {$net eq "outp"} { set columns [lindex [lsort -real $columns] 0] }
  if {$net eq "outn"} { set columns [lindex [lsort -real $columns] end] }
  foreach x $columns {
    paint_box metal3 [expr {$x - 0.15}] $y_pin [expr {$x + 0.15}] $low
    box values [um [expr {$x - 0.15}]] [um $y_pin] [um [expr {$x + 0.15}]] [um [expr {$y_pin + 0.5}]]
    label $net c metal3
  }
}

finish_cell
