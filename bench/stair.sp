sespa staircase in both ranges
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

* x4 for four samples, then x1, changed 20 ns into phi1
vgain4 gain4_drive 0 pwl(0 {vdd} 1020n {vdd} 1021n 0)
rgain4 gain4_drive gain4 {clock_rsource}

xclocks phi1 phi2 vdd 0 sespa_clocks

* The first period only brings the circuit out of reset, and is not scored.
* The input steps in the middle of phi2, while the bottom plates are off the pins.
vdiff diff 0 pwl(0 0 150n 0 152n -0.17 350n -0.17 352n -0.06 550n -0.06 552n 0.05
+ 750n 0.05 752n 0.16 950n 0.16 952n 0.65 1150n 0.65 1152n 0.22 1350n 0.22 1352n -0.21
+ 1550n -0.21 1552n -0.68)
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
  save v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2) v(gain4) v(vdd)
  tran 0.1n 1800n 0 0.2n

  let ind = v(vinp) - v(vinn)
  let outd = v(voutp) - v(voutn)
  let phi1p = v(phi1)
  let phi2p = v(phi2)
  let g4 = v(gain4)
  let supply = v(vdd)
  set wr_singlescale
  set wr_vecnames
  wrdata wave.txt ind outd phi1p phi2p g4 supply
end
.endc

.end
