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
xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb_bias vdd 0 sespa_probed
xadc voutp voutn holdp holdn phi2 vdd 0 sespa_adc_model

* The summing nodes and the cmfb control have no dc path in this phase, so
* each gets its level through 100 GOhm. Small-signal figures are read at
* 100 Hz and above, far over the corner of these resistors. At 85 C the
* leakage of the off switches is stronger than these resistors, so the
* searches set the dc value of the probes in series with the ota inputs and
* the sink gates instead.
rsump sump sump_src 100g
rsumn sumn sumn_src 100g
vsump sump_src 0 0.9
vsumn sumn_src 0 0.9
vcmfbsrc vcmfb_bias 0 0.75

.control
set num_threads=1

* ota inputs at the reset level, whatever the leakage does to the summing nodes
op
let level = v(xdut.vcmi)
set sum_level = "$&level"
alter vsump dc = $sum_level
alter vsumn dc = $sum_level
op
let offset = $sum_level - v(sump)
set input_offset_p = "$&offset"
let offset = $sum_level - v(sumn)
set input_offset_n = "$&offset"
alter @v.xdut.xcore.vdmp[dc] = $input_offset_p
alter @v.xdut.xcore.vdmn[dc] = $input_offset_n

* Search of the sink-gate offset for an output common mode at vcm within
* 1 mV. The common-mode gain is in the thousands, so a plain secant step
* leaves the linear range; the Illinois variant keeps the root bracketed.
set cm_found = 0
set cm_xa = -0.5
set cm_xb = 0.5
alter @v.xdut.xcore.vcm1[dc] = $cm_xa
op
let error = (v(voutp) + v(voutn))/2 - v(vcm)
set cm_fa = "$&error"
alter @v.xdut.xcore.vcm1[dc] = $cm_xb
op
let error = (v(voutp) + v(voutn))/2 - v(vcm)
set cm_fb = "$&error"
set cm_x = $cm_xb
set cm_f = $cm_fb
set cm_side = 0
let bracket = ($cm_fa)*($cm_fb)
if bracket lt 0
  repeat 20
    destroy all
    let next = ($cm_xa*($cm_fb) - $cm_xb*($cm_fa))/(($cm_fb) - ($cm_fa))
    set cm_x = "$&next"
    alter @v.xdut.xcore.vcm1[dc] = $cm_x
    op
    let error = (v(voutp) + v(voutn))/2 - v(vcm)
    set cm_f = "$&error"
    if abs(error) lt 0.5e-3
      set cm_found = 1
      break
    end
    let same = ($cm_f)*($cm_fb)
    if same gt 0
      set cm_xb = $cm_x
      set cm_fb = $cm_f
      if $cm_side = 1
        let half = ($cm_fa)/2
        set cm_fa = "$&half"
      end
      set cm_side = 1
    else
      set cm_xa = $cm_x
      set cm_fa = $cm_f
      if $cm_side = 2
        let half = ($cm_fb)/2
        set cm_fb = "$&half"
      end
      set cm_side = 2
    end
  end
end
if $cm_found = 0
  echo "operating point search failed: sink-gate offset $cm_x V, common-mode error $cm_f V"
end
let sink_gate = v(xdut.xcore.vcmfb_o)
let sum_p = v(sump)
let sum_n = v(sumn)
let input_p = v(xdut.xcore.inp_o)
let input_n = v(xdut.xcore.inn_o)
let tail = v(xdut.xcore.xota.tail)
echo "operating point: sink-gate offset $cm_x V, common-mode error $cm_f V, sink gate $&sink_gate V"
echo "operating point: summing nodes $&sum_p V and $&sum_n V, ota inputs $&input_p V and $&input_n V (reset level $sum_level V), ota tail $&tail V"
.endc
