sespa x4 supply power at 5 MS/s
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

* the adc model has its own supply, so ivdd is the IP's current alone
vadc_supply vdd_adc 0 {vdd}

xclocks phi1 phi2 vdd 0 sespa_clocks

* Two settling periods, then the five periods that are averaged. The
* staircase repeats every four periods and steps in the middle of phi2.
vdiff diff 0 pwl(0 -0.1 150n -0.1 152n 0.04 350n 0.04 352n 0.1 550n 0.1 552n -0.03
+ 750n -0.03 752n -0.1 800n -0.1) r=0
bdrivep drive_p 0 v = {input_cm} + v(diff)/2
bdriven drive_n 0 v = {input_cm} - v(diff)/2
rinp drive_p vinp {rin}
rinn drive_n vinn {rin}

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias vdd 0 sespa
xwires xdut.sump xdut.sumn 0 sespa_top_wires
xadc voutp voutn holdp holdn phi2 vdd_adc 0 sespa_adc_model

.include bench/parts/cmfb_start.spice

.control
set num_threads=1
if $start_found = 1
  save v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2) v(gain4) v(vdd) i(vsupply)
  tran 0.1n 1410n 0 0.2n

  let ind = v(vinp) - v(vinn)
  let outd = v(voutp) - v(voutn)
  let phi1p = v(phi1)
  let phi2p = v(phi2)
  let g4 = v(gain4)
  let supply = v(vdd)
  let ivdd = -i(vsupply)
  set wr_singlescale
  set wr_vecnames
  wrdata wave.txt ind outd phi1p phi2p g4 supply ivdd
end
.endc

.end
