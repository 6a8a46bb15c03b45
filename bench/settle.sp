sespa x4 settling, -0.8 V to +0.8 V output step
.include spice/sespa.spice
.include bench/parts/sespa_top_wires.spice
.include bench/parts/clocks.spice
.include bench/parts/adc_model.spice

.param input_cm=0.7 rin=200

* supply, references and bias
vsupply vdd 0 {vdd}
vvcm vcm_drive 0 0.85
rvcm vcm_drive vcm 100
ibias_src vdd ibias dc 20u
vgain4 gain4_drive 0 {vdd}
rgain4 gain4_drive gain4 {clock_rsource}

* Eleven periods at -0.8 V bring the cmfb to its periodic steady state, which
* it nears by half of what is left every period. The phi2 phase of the twelfth
* period is held for 1.1 us to give the final value.
xclocks phi1 phi2 vdd 0 sespa_clocks hold_cycle=11 hold_periods=5

* input, -0.2 V then +0.2 V
vdiff diff 0 pwl(0 -0.2 2150n -0.2 2152n 0.2)
bdrivep drive_p 0 v = {input_cm} + v(diff)/2
bdriven drive_n 0 v = {input_cm} - v(diff)/2
rinp drive_p vinp {rin}
rinn drive_n vinn {rin}

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias vdd 0 sespa
xwires xdut.sump xdut.sumn 0 sespa_top_wires
xadc voutp voutn holdp holdn phi2 vdd 0 sespa_adc_model

.include bench/parts/cmfb_start.spice

.control
set num_threads=1
if $start_found = 1
  save v(vinp) v(vinn) v(voutp) v(voutn) v(vcm) v(phi1) v(phi2) v(gain4) v(vdd)
  save v(xdut.sump) v(xdut.sumn) v(xdut.vcmfb) v(xdut.xcore.xota_tail)
  tran 0.1n 3400n 0 0.2n

  let ind = v(vinp) - v(vinn)
  let outd = v(voutp) - v(voutn)
  let common = (v(voutp) + v(voutn))/2 - v(vcm)
  let phi1p = v(phi1)
  let phi2p = v(phi2)
  let g4 = v(gain4)
  let supply = v(vdd)
  set wr_singlescale
  set wr_vecnames
  wrdata wave.txt ind outd common phi1p phi2p g4 supply

  * operating point at the end of the last ordinary amplifying phase, beside the ac benches' search
  meas tran op_time when v(phi2)=0.5*v(vdd) fall=11
  let at = op_time - 1n
  meas tran op_sump find v(xdut.sump) at=at
  meas tran op_sumn find v(xdut.sumn) at=at
  meas tran op_sink_gate find v(xdut.vcmfb) at=at

  * The ota tail by its name in the extracted core, xota_tail, because
  * signoff passes a probe two levels below the drawn cell on unchanged.
  meas tran op_tail find v(xdut.xcore.xota_tail) at=at
end
.endc

.end
