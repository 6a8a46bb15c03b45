sespa open-loop dc gain over the output range, x4 range, amplifying phase
.param range4=1
.include spice/sespa_core.spice
.include bench/parts/sespa_loops.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd 0 sespa_loops

.control
if $op_found = 1
echo "level reached common balance gain_db" > levels.txt

foreach level -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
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
end
.endc
.end
