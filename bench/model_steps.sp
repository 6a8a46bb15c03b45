sespa small and large steps in both ranges, for the terms of the real-number model
.include spice/sespa.spice
.include bench/parts/sespa_top_wires.spice
.include bench/parts/adc_model.spice
.include bench/parts/clocks.spice

.param input_cm=0.7 rin=200

* supply, common mode and bias current
vsupply vdd 0 {vdd}
ibias_src vdd ibias dc 20u
vvcm vcm_drive 0 0.85
rvcm vcm_drive vcm 100

* x4, then x1 for periods 14 to 18, each change 20 ns into phi1
vgain4 gain4_drive 0 pwl(0 {vdd} 2820n {vdd} 2821n 0 3820n 0 3821n {vdd})
rgain4 gain4_drive gain4 {clock_rsource}

* The phi2 phase of period 4 is held 1.1 us, for the slow tail of the large
* x4 step.
xclocks phi1 phi2 vdd 0 sespa_clocks hold_cycle=4 hold_periods=5

* Samples by period, as output levels. x4: 0 V up to period 2, then a large
* step from -0.6 V in 3 to +0.6 V in 4, and 0 V in 10; small steps of +0.1 V
* in 11 and 12 and -0.1 V in 13. x1: +25 mV in 14 and 15 and -25 mV in 16,
* then -0.8 V in 17 and +0.8 V in 18. x4: 0 V in 19 and 21, -2 V in 20 and
* +2 V in 22 (overrange, from an empty load). The input moves in mid phi2.
vdiff diff 0 pwl(0 0 550n 0 552n -0.15 750n -0.15 752n 0.15 1950n 0.15 1952n 0
+ 2150n 0 2152n 0.025 2550n 0.025 2552n -0.025 2750n -0.025 2752n 0.025 3150n 0.025 3152n -0.025
+ 3350n -0.025 3352n -0.8 3550n -0.8 3552n 0.8 3750n 0.8 3752n 0 3950n 0 3952n -0.5
+ 4150n -0.5 4152n 0 4350n 0 4352n 0.5)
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
  save v(vinp) v(vinn) v(voutp) v(voutn) v(phi2) v(gain4) v(vdd)
  tran 0.05n 4620n 0 0.2n

  let ind = v(vinp) - v(vinn)
  let outd = v(voutp) - v(voutn)
  let phi2p = v(phi2)
  let g4 = v(gain4)
  let supply = v(vdd)
  set wr_singlescale
  set wr_vecnames
  wrdata steps.txt ind outd phi2p g4 supply
end
.endc

.end
