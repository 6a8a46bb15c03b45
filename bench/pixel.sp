sespa pixel staircase in both ranges
.include spice/sespa.spice
.include bench/parts/sespa_top_wires.spice
.include bench/parts/clocks.spice
.include bench/parts/adc_model.spice
.include bench/parts/pixel_model.spice


* supply, references and bias
vsupply vdd 0 {vdd}
vvcm vcm_drive 0 0.85
rvcm vcm_drive vcm 100
ibias_src vdd ibias dc 20u

* x4 for ten samples, then x1, changed 20 ns into phi1
vgain4 gain4_drive 0 pwl(0 {vdd} 2220n {vdd} 2221n 0)
rgain4 gain4_drive gain4 {clock_rsource}

xclocks phi1 phi2 vdd 0 sespa_clocks

* pixel columns on their own supply
vpixel vdd_pixel 0 1.8
vpixel_bias pixel_bias 0 1.8
xpixelp vinp drive_p pixel_bias vdd_pixel vdd_pixel 0 sespa_pixel_model
xpixeln vinn drive_n pixel_bias vdd_pixel vdd_pixel 0 sespa_pixel_model

* Gate levels put the column difference on a staircase about 0.7 V at tt. The
* top level is above vdd, as after a boosted reset, so that the column reaches
* 1.05 V. The first period is not scored, and the sixth x4 sample (0.3 V) is the
* overrange.
vdrivep drive_p 0 pwl(0 1.453 150n 1.453 152n 1.350 350n 1.350 352n 1.378
+ 550n 1.378 552n 1.407 750n 1.407 752n 1.436 950n 1.436 952n 1.464 1150n 1.464 1152n 1.625
+ 1350n 1.625 1352n 1.493 1550n 1.493 1552n 1.516 1750n 1.516 1752n 1.539 1950n 1.539 1952n 1.556
+ 2150n 1.556 2152n 1.854 2350n 1.854 2352n 1.768 2550n 1.768 2552n 1.682 2750n 1.682 2752n 1.596
+ 2950n 1.596 2952n 1.510 3150n 1.510 3152n 1.424 3350n 1.424 3352n 1.338 3550n 1.338 3552n 1.252
+ 3750n 1.252 3752n 1.166 3950n 1.166 3952n 1.079)
vdriven drive_n 0 pwl(0 1.453 150n 1.453 152n 1.556 350n 1.556 352n 1.527
+ 550n 1.527 552n 1.499 750n 1.499 752n 1.470 950n 1.470 952n 1.441 1150n 1.441 1152n 1.281
+ 1350n 1.281 1352n 1.413 1550n 1.413 1552n 1.390 1750n 1.390 1752n 1.367 1950n 1.367 1952n 1.350
+ 2150n 1.350 2152n 1.050 2350n 1.050 2352n 1.137 2550n 1.137 2552n 1.223 2750n 1.223 2752n 1.309
+ 2950n 1.309 2952n 1.395 3150n 1.395 3152n 1.481 3350n 1.481 3352n 1.567 3550n 1.567 3552n 1.653
+ 3750n 1.653 3752n 1.740 3950n 1.740 3952n 1.826)

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias vdd 0 sespa
xwires xdut.sump xdut.sumn 0 sespa_top_wires
xadc voutp voutn holdp holdn phi2 vdd 0 sespa_adc_model

.include bench/parts/cmfb_start.spice

.control
set num_threads=1
if $start_found = 1
  save v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2) v(gain4) v(vdd)
  * the longest step is that of settle, whose 0.8 mV limit is five times
  * tighter than the 4 mV of the staircase rows
  tran 0.1n 4200n 0 0.2n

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
