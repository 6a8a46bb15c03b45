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

* The summing nodes and the cmfb output have no dc path in this phase, so
* each gets its level through 100 GOhm. Small-signal figures are read at
* 100 Hz and above, far over the corner of these resistors. At 85 C the
* leakage of the off switches is stronger than these resistors, so the
* searches set the dc value of the probes in series with the core inputs and
* the ota's common-mode control instead.
rsump sump sump_src 100g
rsumn sumn sumn_src 100g
rcmfb vcmfb vcmfb_src 100g
vsump sump_src 0 0.9
vsumn sumn_src 0 0.9
vcmfbsrc vcmfb_src 0 0.75

.control
set num_threads=1

* core inputs at the reset level, whatever the leakage does to the summing nodes
op
let level = v(xdut.vcmi)
set sum_level = "$&level"
alter vsump dc = $sum_level
alter vsumn dc = $sum_level
op
let offset = $sum_level - v(sumn)
set input_offset_p = "$&offset"
let offset = $sum_level - v(sump)
set input_offset_n = "$&offset"
alter @v.xdut.vdmp[dc] = $input_offset_p
alter @v.xdut.vdmn[dc] = $input_offset_n

* differential output at 0 V and the common mode that the cmfb sets
set level = 0
set input_x = 0
set input_span = 2e-3
set cm_x = 0
.include bench/parts/op_search.spice
set op_found = $settled
let common = (v(voutp) + v(voutn))/2 - v(vcm)
let control = v(xdut.vcmctl)
let sink = v(xdut.vnsnk)
let input_p = v(xdut.inp)
let input_n = v(xdut.inn)
if $op_found = 1
  echo "operating point: output common mode $&common V from vcm, vcmctl $&control V, vnsnk $&sink V, probe offset $cm_x V"
else
  echo "operating point search failed: output error $f V, cmfb balance $cm_f V"
end
echo "operating point: core inputs $&input_p V and $&input_n V (reset level $sum_level V)"
.endc
