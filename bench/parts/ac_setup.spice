vsupply vdd 0 {vdd}
iref vdd ibias dc 20u
vcmsrc vcm 0 0.85
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
vgain gain4 0 {range4*vdd}
vinps vinp_src 0 0.7
vinns vinn_src 0 0.7
rinp vinp_src vinp 100
rinn vinn_src vinn 100
xadc voutp voutn holdp holdn phi2 vdd 0 sespa_adc_model

* In the held phase the summing nodes and the cmfb output have no dc path,
* so each takes its level from a servo (bench/parts/dc_servo.spice) through
* 1 GH, a dc short that is over 6e11 Ohm at 100 Hz, the lowest frequency any
* bench reads. The summing node sumn feeds the core's inp, and sump its inn.
.include bench/parts/dc_servo.spice
vlevel level 0 0
vsumlevel sum_level 0 0.9
xservo voutp voutn vcm xdut.vnsnk level sum_level sumn_drive sump_drive vcmfb_drive sespa_dc_servo
lsump sump_drive sump 1g
lsumn sumn_drive sumn 1g
lcmfb vcmfb_drive vcmfb 1g

.control
set num_threads=1

* reset level from the bias, then the differential output at 0 V
op
let reset = v(xdut.vcmi)
set sum_level = "$&reset"
alter vsumlevel dc = $sum_level
set level = 0
.include bench/parts/op_level.spice
set op_found = $settled
let common = (v(voutp) + v(voutn))/2 - v(vcm)
let control = v(xdut.vcmctl)
let sink = v(xdut.vnsnk)
let input_p = v(xdut.inp)
let input_n = v(xdut.inn)
if $op_found = 1
  echo "operating point: output common mode $&common V from vcm, vcmctl $&control V, vnsnk $&sink V"
else
  echo "operating point not held: output error $f V, cmfb balance $cm_f V"
end
echo "operating point: core inputs $&input_p V and $&input_n V (reset level $sum_level V)"
.endc
