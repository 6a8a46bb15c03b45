source [file join [file dirname [info script]] sespa_draw.tcl]
start_cell sespa_bias

# device sizes: type, W, L and nf as in the schematic
array set size {
  bias.MI1   {nfet_01v8 3.2 1 1}
  bias.MI2   {nfet_01v8_lvt 51.2 0.5 1}
  bias.MN3   {nfet_01v8 1.6 1 1}
  bias.MN4   {nfet_01v8_lvt 25.6 0.5 1}
  bias.MP1   {pfet_01v8_lvt 1.16 0.35 1}
  bias.MP2   {pfet_01v8 25.0 1 2}
  bias.MP4   {pfet_01v8 150 1 12}
  bias.MP3   {pfet_01v8_lvt 28.2 0.35 1}
  bias.MP5   {pfet_01v8_lvt 338.4 0.35 6}
  bias.MP8   {pfet_01v8 12.5 1 1}
  bias.MK1   {nfet_01v8 4 4.8 1}
  bias.MK2   {nfet_01v8 74.79 3 6}
  bias.MK3   {nfet_01v8_lvt 105.6 0.5 6}
  bias.MC1   {nfet_01v8_lvt 0.42 1 1}
  bias.MT1   {nfet_01v8 19.2 1 6}
  bias.MT2   {nfet_01v8_lvt 76.8 0.5 12}
}

set rows {}

# each source unit is two fingers as wide as those of MSP, and the tail and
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

finish_cell
