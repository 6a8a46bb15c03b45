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

* DC servos. In the held phase the summing nodes and the cmfb output have no
* dc path, so each takes its level from a servo through 1 GH, a dc short that
* is over 6e11 Ohm at 100 Hz, the lowest frequency any bench reads. Each
* servo is filtered by 1 TOhm and 1 mF (1e9 s), so it does nothing at 100 Hz
* and above. The same pole from a 1 kF capacitor spoils the precision of the
* ac solution: the cmfb loop gain then scatters by tens of degrees.
*
* Differential: the summing nodes sit at the reset level (vcmi, set by the
* control block below) plus and minus half the correction that brings the
* differential output to vlevel. Loop gain 100 times the ota's, so the output
* error is the input offset over 100; tanh bounds the correction to +-50 mV,
* so a first guess far off cannot pull the inputs to a rail.
*
* Common mode: the cmfb charges its refresh capacitors to vnsnk - vcm in
* phi1 and shares them with the sense capacitors in phi2, so in steady state
* vcmfb sits as far above vnsnk as the output common mode sits above vcm.
* The servo holds that balance, bounded to +-0.3 V.
vlevel level 0 0
vsumlevel sum_level 0 0.9
bdiff diff_servo 0 v = 0.05*tanh(2000*(v(voutp) - v(voutn) - v(level)))
rdiff diff_servo diff_slow 1t
cdiff diff_slow 0 1m
bsump sump_drive 0 v = v(sum_level) + v(diff_slow)/2
bsumn sumn_drive 0 v = v(sum_level) - v(diff_slow)/2
lsump sump_drive sump 1g
lsumn sumn_drive sumn 1g
bcm cm_servo 0 v = 0.3*tanh(((v(voutp) + v(voutn))/2 - v(vcm))/0.3)
rcm cm_servo cm_slow 1t
ccm cm_slow 0 1m
bcmfb vcmfb_drive 0 v = v(xdut.vnsnk) + v(cm_slow)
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
