source [file join [file dirname [info script]] sespa_draw.tcl]
start_cell sespa_phases

# device sizes: type, W, L and nf as in the schematic, one entry for each
# size under the name of the first device that has it (MNd1 stands for the
# first three delay stages, MNn1a for every nand device)
array set size {
  MNi1  {nfet_01v8 1 0.15 1}     MPi1  {pfet_01v8 2 0.15 1}
  MNi2  {nfet_01v8 2 0.15 1}     MPi2  {pfet_01v8 4 0.15 1}
  MNi3  {nfet_01v8 1 0.15 1}     MPi3  {pfet_01v8 2 0.15 1}
  MNi4  {nfet_01v8 2 0.15 1}     MPi4  {pfet_01v8 4 0.15 1}
  MNi5  {nfet_01v8 1 0.15 1}     MPi5  {pfet_01v8 2 0.15 1}
  MNi6  {nfet_01v8 2 0.15 1}     MPi6  {pfet_01v8 4 0.15 1}
  MNe1  {nfet_01v8 2 0.15 1}     MPe1  {pfet_01v8 4 0.15 1}
  MNe2  {nfet_01v8 3 0.15 1}     MPe2  {pfet_01v8 6 0.15 1}
  MNe3  {nfet_01v8 6 0.15 1}     MPe3  {pfet_01v8 12 0.15 1}
  MNd1  {nfet_01v8 0.42 0.5 1}   MPd1  {pfet_01v8 0.84 0.5 1}
  MNd4  {nfet_01v8 0.42 0.3 1}   MPd4  {pfet_01v8 0.84 0.3 1}
  MNn1a {nfet_01v8 2 0.15 1}     MPn1a {pfet_01v8 2 0.15 1}
  MNm1  {nfet_01v8 4 0.15 1}     MPm1  {pfet_01v8 8 0.15 1}
  MNo1  {nfet_01v8 16 0.15 1}    MPo1  {pfet_01v8 36 0.15 1}
  MNo2  {nfet_01v8 3 0.15 1}     MPo2  {pfet_01v8 6 0.15 1}
  MNo3  {nfet_01v8 8 0.15 1}     MPo3  {pfet_01v8 16 0.15 1}
  MNm2  {nfet_01v8 0.42 0.15 1}  MPm2  {pfet_01v8 0.84 0.15 1}
  MNo4  {nfet_01v8 1.5 0.15 1}   MPo4  {pfet_01v8 3 0.15 1}
  MNo6  {nfet_01v8 0.84 0.15 1}  MPo6  {pfet_01v8 1.68 0.15 1}
  MNm3  {nfet_01v8 2 0.15 1}     MPm3  {pfet_01v8 4 0.15 1}
  MNo7  {nfet_01v8 6 0.15 1}     MPo7  {pfet_01v8 12 0.15 1}
  MNo8  {nfet_01v8 1 0.15 1}     MPo8  {pfet_01v8 2 0.15 1}
  MNo9  {nfet_01v8 3 0.15 1}     MPo9  {pfet_01v8 6 0.15 1}
  MNo10 {nfet_01v8 5 0.15 1}     MPo10 {pfet_01v8 10 0.15 1}
  MNo12 {nfet_01v8 2 0.15 1}     MPo12 {pfet_01v8 4 0.15 1}
}

# the kit's generator staggers the gate contacts of short multi-finger
# devices, and a contact below the diffusion would meet the source stubs, so
# every finger here is a device of its own, mirrored to face its neighbour
proc stage {kind key input output} {
  set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
  set count [split_of $key]
  set segments {}
  for {set i 0} {$i < $count} {incr i} {
    set strips [expr {$i % 2 ? [list $output $rail] : [list $rail $output]}]
    lappend segments [list $key $count $strips [list $input] [expr {$i ? 0.4 : 0.6}]]
  }
  return $segments
}

proc nand {kind key a b output inner} {
  if {$kind eq "p"} {
    return [list [list $key 1 [list vdd $output] [list $a] 0.6] [list $key 1 [list $output vdd] [list $b] 0.4]]
  }
  list [list $key 1 [list vss $inner] [list $b] 0.6] [list $key 1 [list $inner $output] [list $a] 0.4]
}

proc row_of {kind stages} {
  set t [string toupper $kind]
  set segments {}
  foreach stage $stages {
    lassign $stage proc key
    lappend segments {*}[$proc $kind M$t$key {*}[lrange $stage 2 end]]
  }
  return $segments
}

# x of every source, drain and gate in a row, as draw_row places them
proc pins_of {segments} {
  set x [expr {-[row_content $segments] / 2.0}]
  set pins {}
  set index 0
  foreach segment $segments {
    lassign $segment key split strips gates
    set x [expr {$x + [gap_of $segment $index]}]
    incr index
    set count [llength $gates]
    set step [expr {[lindex $::size($key) 2] + 0.29}]
    set xc [expr {$x + [segment_width $key $count] / 2.0}]
    for {set i 0} {$i <= $count} {incr i} {
      lappend pins [lindex $strips $i] [expr {$xc + ($i - $count / 2.0) * $step}]
    }
    for {set i 0} {$i < $count} {incr i} {
      lappend pins [lindex $gates $i] [expr {$xc + ($i + 0.5 - $count / 2.0) * $step}]
    }
    set x [expr {$x + [segment_width $key $count]}]
  }
  return $pins
}

# the delay chain and the light stages of p1x are drawn as inverters with
# the p device over the n device, so that each of their light nodes is a short
# strap and not a column through two rows: gates on metal1 between the
# devices, drains on metal3, and each node on a metal2 hop to its gates, the
# hops at three heights because a drain lies only 0.22 um from its own gate
proc draw_channel {stages ybase} {
  global size block_x block_pitch tracks column_x
  set widest_n 0
  set widest_p 0
  foreach stage $stages {
    lassign $stage key
    set widest_n [expr {max($widest_n, [lindex $size(MN$key) 1])}]
    set widest_p [expr {max($widest_p, [lindex $size(MP$key) 1])}]
  }
  set vss_y [expr {$ybase + 0.205}]
  set top_n [expr {$vss_y + 0.8 + $widest_n}]
  set bottom_p [expr {$top_n + 2.2}]
  set vdd_y [expr {$bottom_p + $widest_p + 0.8}]
  set levels [list [expr {$top_n + 0.45}] [expr {$top_n + 0.95}] [expr {$top_n + 1.45}]]
  set left [expr {$block_x - 0.8}]
  set right [expr {$block_x + ([llength $stages] - 1) * $block_pitch + 0.8}]

  # rails on their taps, each brought out to its column
  paint_box nwell [expr {$left - 0.3}] [expr {$bottom_p - 0.5}] [expr {$right + 0.3}] [expr {$vdd_y + 0.505}]
  foreach {net tap contact y} [list vss psubdiff psubdiffcont $vss_y vdd nsubdiff nsubdiffcont $vdd_y] {
    foreach layer [list $tap locali metal1] {
      paint_box $layer $left [expr {$y - 0.205}] $right [expr {$y + 0.205}]
    }
    foreach layer [list $contact viali] {
      paint_box $layer [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    }
    via1 [expr {$left + 0.3}] $y
    paint_box metal2 [expr {$column_x($net) - 0.3}] [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
    lappend tracks($net) $y
  }

  set x $block_x
  foreach stage $stages {
    lassign $stage key input output
    lassign $size(MN$key) type width_n length
    set width_p [lindex $size(MP$key) 1]
    set drain [expr {($length + 0.29) / 2.0}]
    foreach {kind width y topc botc} [list \
        n $width_n [expr {$top_n - $width_n / 2.0 + 0.155}] 1 0 \
        p $width_p [expr {$bottom_p + $width_p / 2.0 - 0.18}] 0 1] {
      set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8 w $width l $length \
        nf 1 m 1 guard 0 topc $topc botc $botc]
      box values [um $x] [um $y] [um $x] [um $y]
      getcell $cell child 0 0
    }
    set xs [expr {$x - $drain}]
    paint_box metal1 [expr {$xs - 0.115}] $vss_y [expr {$xs + 0.115}] [expr {$top_n - $width_n + 0.1}]
    paint_box metal1 [expr {$xs - 0.115}] [expr {$bottom_p + $width_p - 0.1}] [expr {$xs + 0.115}] $vdd_y
    paint_box metal1 [expr {$x - 0.13}] [expr {$top_n + 0.16}] [expr {$x + 0.13}] [expr {$bottom_p - 0.205}]

    # via2 beside via1 on each drain, never stacked on it
    set xd [expr {$x + $drain}]
    set low [expr {$top_n - $width_n - 0.235}]
    set high [expr {$bottom_p + $width_p + 0.235}]
    foreach {y1 y2} [list [expr {$top_n - $width_n / 2.0}] $low [expr {$bottom_p + $width_p / 2.0}] $high] {
      via1 $xd $y1
      via2 $xd $y2
      paint_box metal2 [expr {$xd - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$xd + 0.15}] [expr {max($y1, $y2) + 0.2}]
    }
    paint_box metal3 [expr {$xd - 0.15}] [expr {$low - 0.2}] [expr {$xd + 0.15}] [expr {$high + 0.2}]

    lappend drives($output) $xd
    lappend gates($input) $x
    set x [expr {$x + $block_pitch}]
  }

  # one hop a node, from its drain or from its column on the left to its
  # last gate or its column on the right, each on the lowest free height
  set hops {}
  foreach net [lsort -unique [concat [array names drives] [array names gates]]] {
    set ends {}
    if {[info exists drives($net)]} { lappend ends [expr {$drives($net) - 0.3}] [expr {$drives($net) + 0.3}] }
    if {[info exists gates($net)]} {
      foreach x $gates($net) { lappend ends [expr {$x - 0.25}] [expr {$x + 0.25}] }
    }
    if {[info exists column_x($net)]} { lappend ends [expr {$column_x($net) + 0.3}] [expr {$column_x($net) - 0.3}] }
    lappend hops [list $net [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
  }
  set free [lrepeat [llength $levels] -1e9]
  foreach hop [lsort -real -index 1 $hops] {
    lassign $hop net from to
    set level [lsearch -exact [lmap end $free {expr {$end + 0.2 < $from}}] 1]
    if {$level < 0} { error "no height left for $net" }
    lset free $level $to
    set y [lindex $levels $level]
    paint_box metal2 $from [expr {$y - 0.15}] $to [expr {$y + 0.15}]
    if {[info exists drives($net)]} { via2 $drives($net) $y }
    if {[info exists gates($net)]} { foreach x $gates($net) { via1 $x $y } }
    if {[info exists column_x($net)]} { lappend tracks($net) $y }
  }
  expr {$vdd_y + 0.505}
}

# pairs of rows, p over n, each with the stages before its padding and then
# those after it, which end in the output drivers, the phase beside its
# complement; the static gain4 buffers take the padding in their pair
set pairs {
  early {
    {stage i1 phi1 a1} {stage i2 a1 a2} {stage e1 a2 e1}
  } {
    {stage e2 e1 p1e} {stage e3 a2 p1eb}
  }
  select {
    {nand n1a d4 vdd n1o n1_x} {nand n1a d4 g4i n2o n2_x}
  } {}
  late {
    {stage m1 n1o m1} {stage o2 m1 m1b}
  } {
    {stage o3 m1b p1} {stage o1 m1 p1b}
  }
  range {
    {stage i5 gain4 ga} {stage i6 ga g4i}
  } {
    {stage i5 g4i g1} {stage i6 ga g1b}
  }
  range_amplify {
    {nand n1a b2 g4i n4o n4_x} {stage m3 n4o m4} {stage o8 m4 m4b}
  } {
    {stage o12 m4b p2x} {stage o10 m4 p2xb}
  }
  amplify {
    {stage i3 phi2 b1} {stage i4 b1 b2}
    {nand n1a b2 vdd n3o n3_x} {stage m3 n3o m3} {stage o8 m3 m3b}
  } {
    {stage o9 m3b p2} {stage o7 m3 p2b}
  }
}
set ports {phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss}

# the two blocks of inverters, each stage as {size input output}
set blocks(early) {{d1 a2 d1} {d1 d1 d2} {d1 d2 d3} {d4 d3 d4}}
set blocks(late) {{m2 n2o m2} {m2 m2 m2b} {o6 m2b p1x} {o4 m2 p1xb}}

set widest 0
foreach {name logic drivers} $pairs {
  foreach kind {p n} {
    set longest_finger [expr {$kind eq "p" ? 9 : 4}]
    set head($name$kind) [row_of $kind $logic]
    set tail($name$kind) [row_of $kind $drivers]
    set widest [expr {max($widest, [row_content [concat $head($name$kind) $tail($name$kind)]])}]
  }
}

# each row is padded before its drivers to the widest, so that the drivers
# stand at the right-hand edge by their output columns
set rows {}
set outputs {}
foreach {name logic drivers} $pairs {
  foreach kind {p n} {
    set segments [concat $head($name$kind) $tail($name$kind)]
    set first [llength $head($name$kind)]
    if {$first < [llength $segments]} {
      lset segments $first 4 [expr {[lindex $segments $first 4] + $widest - [row_content $segments]}]
    }
    lappend rows $name$kind $kind $segments
  }
  if {[info exists blocks($name)]} {
    lappend rows ${name}_block c $blocks($name)
    set slots {}
    foreach stage $blocks($name) {
      if {[lindex $stage 2] in $ports} { lappend slots [lindex $stage 2] }
    }
    lappend outputs $slots
  }
  set slots {}
  foreach stage $drivers {
    set net [lindex $stage 3]
    if {$net in $ports} { lappend slots $net }
  }
  lappend outputs $slots
}
set half_width [expr {$widest / 2.0 + 1.3}]

# columns: outputs outside the right-hand ring side, inputs and rails outside
# the left; the rest stand at the mean of their pins, moved right only where
# they would meet another column of the same rows
foreach slots $outputs {
  set index 0
  foreach net $slots {
    set column_x($net) [expr {$half_width + 0.6 + $index * $column_pitch}]
    incr index
  }
}
foreach net {phi1 phi2 gain4} { set column_x($net) [expr {-$half_width - 0.6}] }
set column_x(vdd) [expr {-$half_width - 0.6 - $column_pitch}]
set column_x(vss) [expr {-$half_width - 0.6 - 2 * $column_pitch}]

# the blocks sit at the left, each with the column of its input on its left
set block_pitch 1.6
set block_x [expr {-$half_width + 2.5}]
foreach net {a2 n2o} { set column_x($net) [expr {$block_x - 1.2}] }
set placed {}

set index 0
foreach {name kind segments} $rows {
  if {$kind eq "c"} {
    # the block's drain straps are metal3 too, so columns keep clear of them
    set x $block_x
    foreach stage $segments {
      foreach net [lrange $stage 1 2] { lappend pin_row($net) $index }
      set drain [expr {([lindex $size(MN[lindex $stage 0]) 2] + 0.29) / 2.0}]
      lappend placed [list [expr {$x + $drain}] $index $index]
      set x [expr {$x + $block_pitch}]
    }
    incr index
    continue
  }
  foreach {net x} [pins_of $segments] {
    lappend pin_x($net) $x
    lappend pin_row($net) $index
  }
  incr index
}
foreach net {a2 n2o} {
  set span [lsort -integer $pin_row($net)]
  lappend placed [list $column_x($net) [lindex $span 0] [lindex $span end]]
}
set wanted {}
foreach net [array names pin_x] {
  if {[info exists column_x($net)]} { continue }
  set span [lsort -integer -unique $pin_row($net)]
  if {[llength $span] < 2} { continue }
  set mean [expr {[tcl::mathop::+ {*}$pin_x($net)] / [llength $pin_x($net)]}]
  lappend wanted [list $net $mean [lindex $span 0] [lindex $span end]]
}
foreach entry [lsort -real -index 1 $wanted] {
  lassign $entry net x low high
  foreach other [lsort -real -index 0 $placed] {
    lassign $other x_other low_other high_other
    if {$low <= $high_other && $low_other <= $high && abs($x - $x_other) < $column_pitch} {
      set x [expr {max($x, $x_other + $column_pitch)}]
    }
  }
  set column_x($net) [expr {round($x * 200) / 200.0}]
  lappend placed [list $column_x($net) $low $high]
}

draw_rows $rows
draw_columns
label_ports $ports

finish_cell
