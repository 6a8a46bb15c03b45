* Incremental open-loop gain at the differential output levels listed in
* $gain_levels, written to levels.txt, which tools/sespa_levels.py reads.
* This file is included inside a .control block (see op_level.spice), after
* the servos of ac_setup.spice have found the operating point.

echo "level reached common balance gain_db" > levels.txt

foreach level $gain_levels
  .include bench/parts/op_level.spice

  if $settled = 1
    let reached = v(voutp) - v(voutn)
    let common = (v(voutp) + v(voutn))/2 - v(vcm)
    let input = v(xdut.inp) - v(xdut.inn)
    set reached_value = "$&reached"
    set common_value = "$&common"
    echo "level $level V: reached $reached_value V with $&input V at the core inputs, common-mode error $common_value V, cmfb balance $cm_f V"

    * incremental gain at 100 Hz
    alter @v.xdut.vdmp[acmag] = 0.5
    alter @v.xdut.vdmn[acmag] = -0.5
    ac lin 1 100 100
    alter @v.xdut.vdmp[acmag] = 0
    alter @v.xdut.vdmn[acmag] = 0
    let gain = (v(voutp) - v(voutn))/(v(xdut.inp) - v(xdut.inn))
    let gain_db = db(gain)
    echo "level $level V: gain $&gain_db dB"
    echo "$level $reached_value $common_value $cm_f $&gain_db" >> levels.txt
  else
    echo "level not held at $level V: output error $f V, cmfb balance $cm_f V"
  end
end
