set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
foreach stale [glob -nocomplain *.mag] { file delete $stale }
snap internal
cellname rename (UNNAMED) sespa_core

# device sizes: type, W, L and nf as in the schematic, one entry for each
# matched group under the name of its first device (ota.M1a for the four
# input devices, ota.MSP for MSP and MSN, cmfb.Mn for every nmos switch)
array set size {
  ota.M1a    {nfet_01v8_lvt 40 0.5 2}
  ota.MT     {nfet_01v8 80 1 25}
  ota.MSP    {pfet_01v8 500 1 30}
  ota.MCP    {pfet_01v8_lvt 480 0.35 8}
  ota.MNP    {nfet_01v8_lvt 300 0.5 10}
  ota.MKP    {nfet_01v8 185 3 13}
  ota.MFP    {nfet_01v8 54 3 4}
  ncas.M1    {pfet_01v8 48.3 1 3}
  ncas.M2    {pfet_01v8_lvt 32 0.35 1}
  ncas.M4    {nfet_01v8 34.25 3 2}
  ncas.M6    {nfet_01v8_lvt 17.6 0.5 1}
  ncas.M8    {pfet_01v8 8 0.5 4}
  ncas.M10   {nfet_01v8_lvt 2 0.5 1}
  ncas.M14   {nfet_01v8 3.68 3 1}
  ncas.M16   {pfet_01v8 2 0.5 1}
  pcas.M1    {nfet_01v8 6.0 1 2}
  pcas.M2    {nfet_01v8_lvt 20 0.5 1}
  pcas.M4    {pfet_01v8 33.3 1 2}
  pcas.M6    {pfet_01v8_lvt 56.4 0.35 1}
  pcas.M8    {nfet_01v8 8 0.5 4}
  pcas.M10   {pfet_01v8_lvt 16 0.35 1}
  pcas.M14   {pfet_01v8 3.49 1 1}
  pcas.M16   {nfet_01v8 2 0.5 1}
  cmfb.Mn    {nfet_01v8_lvt 1 0.15 1}
  cmfb.Mp    {pfet_01v8_lvt 1 0.35 1}
  cmfb.C     {cap_mim_m3_1 7 7 1}
  bias.MI1   {nfet_01v8 3.2 1 1}
  bias.MI2   {nfet_01v8_lvt 51.2 0.5 1}
  bias.MN3   {nfet_01v8 1.6 1 1}
  bias.MN4   {nfet_01v8_lvt 25.6 0.5 1}
  bias.MP1   {pfet_01v8_lvt 0.94 0.35 1}
  bias.MP2   {pfet_01v8 16.67 1 1}
  bias.MP4   {pfet_01v8 100.02 1 6}
  bias.MP3   {pfet_01v8_lvt 28.2 0.35 1}
  bias.MP5   {pfet_01v8_lvt 338.4 0.35 6}
  bias.MP8   {pfet_01v8 8.33 1 1}
  bias.MK1   {nfet_01v8_lvt 0.66 0.9 1}
  bias.MK2   {nfet_01v8 82.2 3 6}
  bias.MK3   {nfet_01v8_lvt 105.6 0.5 6}
  bias.MC1   {nfet_01v8_lvt 0.42 1 1}
  bias.MT1   {nfet_01v8 19.2 1 6}
  bias.MT2   {nfet_01v8_lvt 38.4 0.5 6}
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
  global size pitch track band half_width tracks column_x track_span
  lassign [row_nets $segments] source_nets gate_nets tallest
  set ring_net [expr {$kind eq "p" ? "vdd" : "vss"}]
  if {$ring_net ni $source_nets} { lappend source_nets $ring_net }

  set y [expr {$ybase + $band + 0.65}]
  foreach net $source_nets {
    set source_y($net) $y
    set y [expr {$y + $pitch}]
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

# the cmfb capacitors sit in the channel between the cmfb rows, outside the
# columns, two above its tracks and two below
proc draw_channel {nets ybase} {
  global size pitch track tracks column_x cap_x
  lassign $size(cmfb.C) type width length
  set plate [expr {$length / 2.0 + 0.2}]
  set lower [expr {$ybase + 0.5 + $plate}]
  set y [expr {$lower + $plate + 1.8}]
  foreach net [lreverse $nets] {
    set channel_y($net) $y
    set y [expr {$y + $pitch}]
  }
  set upper [expr {$y - $pitch + 1.8 + $plate}]
  foreach {side yc top bottom} [list -1 $upper vcmfb outp  -1 $lower rtp rbp \
      1 $upper vcmfb outn  1 $lower rtn rbn] {
    set xc [expr {$side * $cap_x}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $width l $length m 1]
    box values [um $xc] [um $yc] [um $xc] [um $yc]
    # right-hand capacitors are flipped so both sides bring the bottom plate
    # out towards the centre
    getcell $cell {*}[expr {$side > 0 ? "h" : ""}] child 0 0
    foreach {net x half} [list $top [expr {$xc + $side * 0.73}] 0.5 \
        $bottom [expr {$xc - $side * ($width / 2.0 + 0.67)}] 0.3] {
      paint_box metal4 [expr {$x - $half}] $yc [expr {$x + $half}] $channel_y($net)
      via_stack $x $channel_y($net)
      lappend reach($net) $x
    }
  }
  foreach net $nets {
    set xs [lsort -real [concat $reach($net) $column_x($net)]]
    set y $channel_y($net)
    paint_box metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $track / 2}] \
      [expr {[lindex $xs end] + 0.3}] [expr {$y + $track / 2}]
    lappend tracks($net) $y
  }
  return [expr {$upper + $plate + 0.5}]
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

# rows from top to bottom, each with the longest finger it may take
set rows {}

# pcas booster
set longest_finger 10
lappend rows pcas_p p [list \
  [folded pcas.M6 pfp gcp vcasp] \
  [paired pcas.M4 [units_of pcas.M4 {vdd pfp vpsrc} {vdd pfn vpsrc}]] \
  [paired pcas.M10 [units_of pcas.M10 {psenta psense gcp} {psenta pload vcasp}]] \
  [paired pcas.M10 [units_of pcas.M10 {psentb pload vcasp} {psentb psense gcn}]] \
  {pcas.M14 1 {psenta vdd psentb} {vpsrc vpsrc}} \
  [folded pcas.M6 pfn gcn vcasp]]
set longest_finger 20
lappend rows pcas_n n [list \
  {pcas.M16 1 {psense vss pload} {psense pload}} \
  [folded pcas.M1 vss ptail vtail] \
  {pcas.M2 2 {pfp ptail pfn ptail pfp} {fnp fnn fnn fnp}} \
  [paired pcas.M8 [units_of pcas.M8 {vss gcp pload} {vss gcn pload}]]]

# ota input pair with its dummies, tail and sources
set longest_finger 10
lappend rows input n [list \
  [folded ota.M1a vss vss vss] \
  [paired ota.M1a [units_of ota.M1a {tail fnn inp} {tail fnp inn} 2] 0.5] \
  [folded ota.M1a vss vss vss 0.5]]
set longest_finger 5
lappend rows tail n [list \
  [folded ota.MT vss tail vtail]]

# the sources and the sinks fill two rows each, the second row taking the
# mirror of the first half of the array, so each pair is common-centroid in
# both directions
set longest_finger 21
set source_units [units_of ota.MSP {vdd fnp vpsrc} {vdd fnn vpsrc}]
set half [expr {[llength $source_units] / 2}]
lappend rows source_a p [list [paired ota.MSP [lrange $source_units 0 [expr {$half - 1}]]]]
lappend rows source_b p [list [paired ota.MSP [lrange $source_units $half end]]]
set longest_finger 20
lappend rows cascode_p p [list \
  [folded ota.MCP fnp outp gcp] \
  [folded ota.MCP fnn outn gcn]]

# cmfb between the output cascodes
lappend rows cmfb_p p [list \
  {cmfb.Mp 1 {vnsnk rtp vcmfb} {p1b p2b}} \
  {cmfb.Mp 1 {vcm rbp outp} {p1b p2b}} \
  {cmfb.Mp 1 {outn rbn vcm} {p2b p1b}} \
  {cmfb.Mp 1 {vcmfb rtn vnsnk} {p2b p1b}}]
lappend rows channel c {vcmfb outp outn rtp rtn rbp rbn}
lappend rows cmfb_n n [list \
  {cmfb.Mn 1 {vnsnk rtp} {p1}} \
  {cmfb.Mn 1 {rtp vcmfb} {p2} 0.6} \
  {cmfb.Mn 1 {vcm rbp} {p1}} \
  {cmfb.Mn 1 {rbp outp} {p2} 0.6} \
  {cmfb.Mn 1 {outn rbn} {p2}} \
  {cmfb.Mn 1 {rbn vcm} {p1} 0.6} \
  {cmfb.Mn 1 {vcmfb rtn} {p2}} \
  {cmfb.Mn 1 {rtn vnsnk} {p1} 0.6}]

set longest_finger 15
lappend rows cascode_n n [list \
  [folded ota.MNP snp outp gnp] \
  [folded ota.MNP snn outn gnn]]
set longest_finger 17
set sink_units [units_of ota.MKP {vss snp vnsnk} {vss snn vnsnk}]
set half [expr {[llength $sink_units] / 2}]
set quarter [expr {$half / 2}]
lappend rows sink_a n [list \
  [paired ota.MKP [lrange $sink_units 0 [expr {$quarter - 1}]]] \
  [paired ota.MFP [units_of ota.MFP {vss snp vcmctl} {vss snn vcmctl}]] \
  [paired ota.MKP [lrange $sink_units $quarter [expr {$half - 1}]]]]
lappend rows sink_b n [list \
  [paired ota.MKP [lrange $sink_units $half end]]]

# ncas booster
set longest_finger 10
lappend rows ncas_p p [list \
  [folded ncas.M8 vdd gnp nload] \
  [folded ncas.M1 vdd ntail vpsrc] \
  {ncas.M2 2 {nfp ntail nfn ntail nfp} {snp snn snn snp}} \
  {ncas.M16 1 {nsense vdd nload} {nsense nload}} \
  [folded ncas.M8 vdd gnn nload]]
lappend rows ncas_n n [list \
  [folded ncas.M6 nfp gnp vcasn] \
  [paired ncas.M4 [units_of ncas.M4 {vss nfp vnsnk} {vss nfn vnsnk}]] \
  [paired ncas.M10 [units_of ncas.M10 {nsenta nsense gnp} {nsenta nload vcasn}]] \
  [paired ncas.M10 [units_of ncas.M10 {nsentb nload vcasn} {nsentb nsense gnn}]] \
  {ncas.M14 1 {nsenta vss nsentb} {vnsnk vnsnk}} \
  [folded ncas.M6 nfn gnn vcasn]]

set ports {inp inn outp outn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss}

set half_width [rows_half_width $rows]
# metal3 columns from left to right, mirrored about the centre line
set columns {vss vdd gcp gnp pfp nfp fnp snp outp rtp rbp inp psense pload tail vpsrc vtail vnsnk vcm vcmfb vcmctl nload nsense inn rbn rtn outn snn fnn nfn pfn gnn gcn vdd vss}
set column_edge [place_columns $columns]
lassign $size(cmfb.C) type width length
set cap_x [expr {$column_edge + 0.6 + $width / 2.0 + 0.93}]
set half_width [expr {max($half_width, $cap_x + $width / 2.0 + 0.93)}]

draw_rows $rows
draw_columns
label_ports $ports

# bias generator, its own cell
load sespa_bias
array unset column_x
array unset tracks
array unset track_span
set rows {}

# each source unit is a single finger as wide as one of MSP, and the tail and
# sink references take six. Narrower fingers carry up to a fifth more current
# per um and move vpsrc, so the reference stands between its copies instead of
# interleaving.
set longest_finger 17
lappend rows bias_source p [list \
  [folded bias.MP8 vdd pd vpsrc] \
  [folded bias.MP4 vdd pb vpsrc] \
  [folded bias.MP2 vdd pa vpsrc] \
  [folded bias.MP4 vdd pc vpsrc] \
  [folded bias.MP8 vdd pe vpsrc]]
set longest_finger 9.4
lappend rows bias_cascode_p p [list \
  [folded bias.MP5 pb vtail vcasp] \
  [folded bias.MP3 pa vpsrc vcasp] \
  [folded bias.MP3 pd vcasn vcasp] \
  [folded bias.MP1 vdd vcasp vcasp] \
  [folded bias.MP3 pe vcmi vcasp] \
  [folded bias.MP5 pc vnsnk vcasp]]

set longest_finger 14
lappend rows bias_cascode_n n [list \
  [folded bias.MI2 na vpsrc ibias] \
  [folded bias.MN4 nb vcasp ibias] \
  [folded bias.MI2 im ibias ibias] \
  [folded bias.MT2 ta vtail vcmi] \
  [folded bias.MK1 vss vcasn vcasn] \
  [folded bias.MC1 vss vcmi vcmi] \
  [folded bias.MK3 ka vnsnk vcasn] \
  [folded bias.MK2 vss ka vnsnk]]

# the input (A) between its copies, common-centroid
set longest_finger 0.8
set mirror [list [paired bias.MI1 [spread ABCBA {A {vss im ibias} B {vss na ibias} C {vss nb ibias}}]]]
set longest_finger 4
lappend mirror [folded bias.MT1 vss ta vtail]
lappend rows bias_mirror n $mirror

set columns {vss vdd ibias im na nb vpsrc vcasp pa pb pc pd pe vtail vnsnk vcasn vcmi ka ta vdd vss}
set column_edge [place_columns $columns]
set half_width [expr {max([rows_half_width $rows], $column_edge + 1.3)}]

draw_rows $rows
draw_columns
label_ports {ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss}

select top cell
writeall force
quit -noprompt
