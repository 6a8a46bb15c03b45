sespa x4 offset, inputs shorted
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

xclocks phi1 phi2 vdd 0 sespa_clocks

* both inputs on one source
vinput drive 0 {input_cm}
rinp drive vinp {rin}
rinn drive vinn {rin}

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias vdd 0 sespa
xwires xdut.sump xdut.sumn 0 sespa_top_wires
xadc voutp voutn holdp holdn phi2 vdd 0 sespa_adc_model

.include bench/parts/cmfb_start.spice

.control
set num_threads=1
if $start_found = 1
  save v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2) v(gain4) v(vdd) v(xdut.p1e)
  tran 0.1n 600n 0 0.2n

  let ind = v(vinp) - v(vinn)
  let outd = v(voutp) - v(voutn)
  let phi1p = v(phi1)
  let phi2p = v(phi2)
  let g4 = v(gain4)
  let supply = v(vdd)
  let p1e = v(xdut.p1e)
  set wr_singlescale
  set wr_vecnames
  wrdata wave.txt ind outd phi1p phi2p g4 supply p1e
end
.endc

.end
