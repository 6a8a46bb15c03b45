source [file join [file dirname [info script]] sespa_draw.tcl]
start_cell sespa_phases

# device sizes: type, W, L and nf as in the schematic, one entry for each
# size under the name of its first device (MNd1 for the four delay stages,
# MNn1a for every nand device)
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

# pairs of rows, p over n, each with its logic and then its output drivers,
# the phase beside its complement; the delay chain has a pair of its own to
# keep its nodes light
set pairs {
  early {
    {stage i1 phi1 a1} {stage i2 a1 a2} {stage e1 a2 e1}
  } {
    {stage e2 e1 p1e} {stage e3 a2 p1eb}
  }
  delay {
    {stage d1 a2 d1} {stage d1 d1 d2} {stage d1 d2 d3} {stage d1 d3 d4}
  } {}
  late {
    {nand n1a d4 vdd n1o n1_x} {stage m1 n1o m1} {stage o2 m1 m1b}
  } {
    {stage o3 m1b p1} {stage o1 m1 p1b}
  }
  range {
    {stage i5 gain4 ga} {stage i6 ga g4i} {nand n1a d4 g4i n2o n2_x}
    {stage m2 n2o m2} {stage m2 m2 m2b}
  } {
    {stage o6 m2b p1x} {stage o4 m2 p1xb} {stage i5 g4i g1} {stage i6 ga g1b}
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

set widest 0
foreach {name logic drivers} $pairs {
  foreach kind {p n} {
    set longest_finger [expr {$kind eq "p" ? 4.5 : 2}]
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
  set slots {}
  foreach stage $drivers { lappend slots [lindex $stage 3] }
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

set index 0
foreach {name kind segments} $rows {
  foreach {net x} [pins_of $segments] {
    lappend pin_x($net) $x
    lappend pin_row($net) $index
  }
  incr index
}
set wanted {}
foreach net [array names pin_x] {
  if {[info exists column_x($net)]} { continue }
  set span [lsort -integer -unique $pin_row($net)]
  if {[llength $span] < 2} { continue }
  set mean [expr {[tcl::mathop::+ {*}$pin_x($net)] / [llength $pin_x($net)]}]
  lappend wanted [list $net $mean [lindex $span 0] [lindex $span end]]
}
set placed {}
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
label_ports {phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss}

finish_cell
