source [file join [file dirname [info script]] sespa_draw.tcl]
start_cell sespa_core

# device sizes: type, W, L and nf as in the schematic, one entry for each
# matched group under the name of its first device (ota.M1a for the four
# input devices, ota.MSP for MSP and MSN, cmfb.Mn for every nmos switch)
array set size {
  ota.M1a    {nfet_01v8_lvt 80 0.5 4}
  ota.MT     {nfet_01v8 80 1 25}
  ota.MSP    {pfet_01v8 750 1 60}
  ota.MCP    {pfet_01v8_lvt 480 0.35 8}
  ota.MNP    {nfet_01v8_lvt 300 0.5 10}
  ota.MKP    {nfet_01v8 168.35 3 13}
  ota.MFP    {nfet_01v8 49.14 3 4}
  ncas.M1    {pfet_01v8 120.75 1 5}
  ncas.M2    {pfet_01v8_lvt 32 0.35 1}
  ncas.M4    {nfet_01v8 43.61 3 7}
  ncas.M6    {nfet_01v8_lvt 17.6 0.5 1}
  ncas.M8    {pfet_01v8 8 0.5 4}
  ncas.M10   {nfet_01v8_lvt 2 0.5 1}
  ncas.M14   {nfet_01v8 3.35 3 1}
  ncas.M16   {pfet_01v8 2 0.5 1}
  pcas.M1    {nfet_01v8 12.0 1 4}
  pcas.M2    {nfet_01v8_lvt 24 0.5 1}
  pcas.M4    {pfet_01v8 75.0 1 3}
  pcas.M6    {pfet_01v8_lvt 56.4 0.35 1}
  pcas.M8    {nfet_01v8 8 0.5 4}
  pcas.M10   {pfet_01v8_lvt 16 0.35 1}
  pcas.M14   {pfet_01v8 5.24 1 1}
  pcas.M16   {nfet_01v8 2 0.5 1}
  cmfb.Mn    {nfet_01v8_lvt 1 0.15 1}
  cmfb.Mp    {pfet_01v8_lvt 1 0.35 1}
  cmfb.C     {cap_mim_m3_1 7 7 1}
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

finish_cell
