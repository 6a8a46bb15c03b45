# Row drawing shared by the cell scripts. Each script sources this file,
# opens its cell with start_cell and ends with finish_cell.
set root [file dirname [file dirname [file normalize [info script]]]]

proc start_cell {name} {
  global root
  file mkdir $root/build/layout
  cd $root/build/layout
  snap internal
  cellname rename (UNNAMED) $name
}

proc finish_cell {} {
  select top cell
  writeall force
  quit -noprompt
}

# drawing grid, um
set track 0.3
set pitch 0.6
set band 0.41
set column_pitch 0.8
set row_gap 1.6
set longest_finger 20

proc um {value} { format %.3fum [expr {round($value * 200.0) / 200.0}] }

proc paint_box {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
    [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  paint $layer
}

proc via {layer x y half} {
  paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 needs 0.085 um of metal1 on two adjacent sides, via2 0.065 um of metal3
proc via1 {x y} {
  via via1 $x $y 0.13
  paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  via via2 $x $y 0.16
  via metal3 $x $y 0.2
}

# finger lists
proc fold {source drain gate nf} {
  set strips [list $source]
  set gates {}
  for {set i 1} {$i <= $nf} {incr i} {
    lappend strips [expr {$i % 2 ? $drain : $source}]
    lappend gates $gate
  }
  list $strips $gates
}

proc centroid {a b units} {
  set order {}
  for {set i 0} {$i < 2 * $units} {incr i} {
    lappend order [expr {(($i + 1) / 2) % 2 ? $b : $a}]
  }
  return $order
}

proc join_units {units} {
  set strips [list [lindex $units 0 0]]
  set gates {}
  foreach unit $units {
    lassign $unit source drain gate
    lappend strips $drain $source
    lappend gates $gate $gate
  }
  list $strips $gates
}

# long fingers are split so that no diffusion lies 15 um from its ring (LU.2)
proc split_of {key {even 0}} {
  global size longest_finger
  lassign $size($key) type width length nf
  set split [expr {max(1, int(ceil(double($width) / $nf / $longest_finger - 1e-9)))}]
  if {$even && $nf * $split % 2} { incr split }
  return $split
}

proc fingers_of {key split} {
  global size
  expr {[lindex $size($key) 3] * $split}
}

proc segment_width {key count} {
  global size
  expr {$count * ([lindex $size($key) 2] + 0.29) + 0.29}
}

# one row of devices between its tracks, inside its own ring
proc row_nets {segments} {
  global size pitch band
  set source_nets {}
  set gate_nets {}
  set tallest 0
  foreach segment $segments {
    lassign $segment key split strips gates
    foreach net $strips { if {$net ni $source_nets} { lappend source_nets $net } }
    foreach net $gates { if {$net ni $gate_nets} { lappend gate_nets $net } }
    set finger [expr {[lindex $size($key) 1] / double([fingers_of $key $split])}]
    set tallest [expr {max($tallest, $finger)}]
  }
  list $source_nets $gate_nets $tallest
}

proc gap_of {segment index} {
  set gap [lindex $segment 4]
  if {$index == 0} { return 0 }
  expr {$gap eq "" ? 1.0 : $gap}
}

proc row_content {segments} {
  set width 0
  set index 0
  foreach segment $segments {
    lassign $segment key split strips gates
    set width [expr {$width + [gap_of $segment $index] + [segment_width $key [llength $gates]]}]
    incr index
  }
  return $width
}

proc ring {kind x1 y1 x2 y2} {
  global band
  if {$kind eq "p"} {
    set tap nsubdiff
    set contact nsubdiffcont
    paint_box nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.85}] [expr {$x2 + 0.3}] [expr {$y2 + 0.85}]
  } else {
    set tap psubdiff
    set contact psubdiffcont
  }
  foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $band}] $x1 [expr {$y2 - $band}] $x2 $y2 \
      $x1 $y1 [expr {$x1 + $band}] $y2 [expr {$x2 - $band}] $y1 $x2 $y2] {
    paint_box $tap $a $b $c $d
    paint_box locali $a $b $c $d
    paint_box metal1 $a $b $c $d
    lassign [list [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]] cx1 cy1 cx2 cy2
    paint_box $contact $cx1 $cy1 $cx2 $cy2
    paint_box viali $cx1 $cy1 $cx2 $cy2
  }
}

proc draw_row {kind segments ybase} {
  global size pitch track band half_width tracks column_x track_span track_levels
  lassign [row_nets $segments] source_nets gate_nets tallest
  set ring_net [expr {$kind eq "p" ? "vdd" : "vss"}]
  if {$ring_net ni $source_nets} { lappend source_nets $ring_net }

  set y [expr {$ybase + $band + 0.65}]
  if {[info exists track_levels]} {
    # a fixed order of source tracks; the nets of one entry share a level
    foreach level $track_levels {
      set present 0
      foreach net $level {
        if {$net in $source_nets} {
          set source_y($net) $y
          set present 1
        }
      }
      if {$present} { set y [expr {$y + $pitch}] }
    }
    foreach net $source_nets {
      if {![info exists source_y($net)]} { error "source net $net has no track level" }
    }
  } else {
    foreach net $source_nets {
      set source_y($net) $y
      set y [expr {$y + $pitch}]
    }
  }
  set diff_bottom [expr {$y - $pitch + 0.6}]
  set y [expr {$diff_bottom + $tallest + 1.035}]
  foreach net $gate_nets {
    set gate_y($net) $y
    set y [expr {$y + $pitch}]
  }
  set ytop [expr {$y - $pitch + 0.65 + $band}]

  ring $kind -$half_width $ybase $half_width $ytop

  set x [expr {-[row_content $segments] / 2.0}]
  set index 0
  foreach segment $segments {
    lassign $segment key split strips gates
    set x [expr {$x + [gap_of $segment $index]}]
    incr index
    lassign $size($key) type width length
    set count [llength $gates]
    set finger [expr {$width / double([fingers_of $key $split])}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $finger l $length \
      nf $count m 1 guard 0 topc 1 botc 0]
    # with gate contacts on top only the generator puts the diffusion below
    # its origin, by 0.155 um (nfet) or 0.18 um (pfet)
    set shift [expr {[string match p* $type] ? 0.18 : 0.155}]
    set contact_gap [expr {[string match p* $type] ? 0.235 : 0.19}]
    set span [segment_width $key $count]
    set xc [expr {$x + $span / 2.0}]
    box values [um $xc] [um [expr {$diff_bottom + $finger / 2.0 + $shift}]] \
      [um $xc] [um [expr {$diff_bottom + $finger / 2.0 + $shift}]]
    getcell $cell child 0 0
    set step [expr {$length + 0.29}]
    for {set i 0} {$i <= $count} {incr i} {
      set xs [expr {$xc + ($i - $count / 2.0) * $step}]
      set ys $source_y([lindex $strips $i])
      paint_box metal1 [expr {$xs - 0.115}] [expr {$ys - 0.13}] [expr {$xs + 0.115}] [expr {$diff_bottom + 0.2}]
      via1 $xs $ys
      lappend reach([lindex $strips $i]) $xs
    }
    for {set i 0} {$i < $count} {incr i} {
      set xg [expr {$xc + ($i + 0.5 - $count / 2.0) * $step}]
      set yg $gate_y([lindex $gates $i])
      paint_box metal1 [expr {$xg - 0.13}] [expr {$diff_bottom + $finger + $contact_gap}] [expr {$xg + 0.13}] [expr {$yg + 0.13}]
      via1 $xg $yg
      lappend reach([lindex $gates $i]) $xg
    }
    set x [expr {$x + $span}]
  }

  foreach net $source_nets { lappend placed $net $source_y($net) }
  foreach net $gate_nets { lappend placed $net $gate_y($net) }
  foreach side [list -1 1] {
    set x [expr {$side * ($half_width - $band / 2.0)}]
    via1 $x $source_y($ring_net)
    lappend reach($ring_net) $x
  }
  foreach {net y} $placed {
    if {[info exists column_x($net)]} { lappend reach($net) {*}$column_x($net) }
    set xs [lsort -real $reach($net)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    paint_box metal2 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
    lappend tracks($net) $y
    lappend track_span($net) [list $x1 $x2 $y]
  }
  return $ytop
}

proc via_stack {x y} {
  via via3 $x $y 0.2
  via metal4 $x $y 0.3
  via metal3 $x $y 0.3
  via via2 $x $y 0.16
}

proc folded {key source drain gate {gap ""}} {
  global size
  set split [split_of $key]
  concat $key $split [fold $source $drain $gate [fingers_of $key $split]] [list $gap]
}

proc paired {key units {gap ""}} {
  concat $key [split_of $key 1] [join_units $units] [list $gap]
}

proc units_of {key a b {devices 1}} {
  centroid $a $b [expr {$devices * [fingers_of $key [split_of $key 1]] / 2}]
}

# units in a lettered order such as ABBA
proc spread {order units} {
  set result {}
  foreach letter [split $order ""] { lappend result [dict get $units $letter] }
  return $result
}

proc rows_half_width {rows} {
  set half_width 0
  foreach {name kind segments} $rows {
    if {$kind eq "c"} { continue }
    set half_width [expr {max($half_width, [row_content $segments] / 2.0 + 1.3)}]
  }
  return $half_width
}

proc place_columns {columns} {
  global column_pitch column_x
  set index 0
  foreach net $columns {
    lappend column_x($net) [expr {($index - ([llength $columns] - 1) / 2.0) * $column_pitch}]
    incr index
  }
  expr {([llength $columns] - 1) * $column_pitch / 2.0 + 0.2}
}

# rows, drawn upwards
proc draw_rows {rows} {
  global row_gap
  set stack {}
  foreach {name kind segments} $rows { set stack [linsert $stack 0 [list $kind $segments]] }
  set y 0
  foreach entry $stack {
    lassign $entry kind segments
    if {$kind eq "c"} {
      set y [expr {[draw_channel $segments $y] + $row_gap}]
    } else {
      set y [expr {[draw_row $kind $segments $y] + $row_gap}]
    }
  }
}

proc draw_columns {} {
  global column_x tracks
  foreach net [array names column_x] {
    if {![info exists tracks($net)]} { error "column $net has no track" }
    set ys [lsort -real $tracks($net)]
    foreach x $column_x($net) {
      paint_box metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.5}]
      foreach y $ys { via2 $x $y }
    }
  }
}

proc label_ports {ports} {
  global column_x tracks track_span
  foreach port $ports {
    if {[info exists column_x($port)]} {
      set x [lindex $column_x($port) 0]
      set y [lindex [lsort -real $tracks($port)] 0]
      box values [um [expr {$x - 0.15}]] [um $y] [um [expr {$x + 0.15}]] [um [expr {$y + 0.1}]]
      label $port c metal3
    } elseif {[info exists tracks($port)]} {
      lassign [lindex $track_span($port) 0] x1 x2 y
      box values [um $x1] [um [expr {$y - 0.15}]] [um $x2] [um [expr {$y + 0.15}]]
      label $port c metal2
    } else {
      error "port $port is not drawn"
    }
  }
}
