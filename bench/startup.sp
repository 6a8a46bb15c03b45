sespa start-up with the clocks running
.include spice/sespa.spice
.include bench/parts/sespa_top_wires.spice
.include bench/parts/clocks.spice
.include bench/parts/adc_model.spice

* The supply starts at 0 V, so the cmfb control node starts discharged.
.param vcmfb_start=0
.param input_cm=0.7 rin=200 ramp=1u

* supply ramp, bias current and gain4 follow it
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
ibias_src vdd ibias pwl(0 0 {ramp} 20u)
rgain4 vdd gain4 {clock_rsource}

* vcm and the inputs scale with the supply during the ramp, because a fixed
* level on an unpowered pin would forward-bias the pmos wells of the switches
bvcm vcm_drive 0 v = 0.85 * v(vdd) / {vdd}
rvcm vcm_drive vcm 100

xclocks phi1 phi2 vdd 0 sespa_clocks

* repeating x4 staircase, stepping in the middle of phi2
vdiff diff 0 pwl(0 -0.15 150n -0.15 152n 0.05 350n 0.05 352n 0.17 550n 0.17 552n -0.08
+ 750n -0.08 752n -0.15 800n -0.15) r=0
bdrivep drive_p 0 v = ({input_cm} + v(diff)/2) * v(vdd) / {vdd}
bdriven drive_n 0 v = ({input_cm} - v(diff)/2) * v(vdd) / {vdd}
rinp drive_p vinp {rin}
rinn drive_n vinn {rin}

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias vdd 0 sespa
xwires xdut.sump xdut.sumn 0 sespa_top_wires
xadc voutp voutn holdp holdn phi2 vdd 0 sespa_adc_model

.ic v(xdut.vcmfb)={vcmfb_start}

.control
set num_threads=1
save v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2) v(gain4) v(vdd)
save v(xdut.xcore.gnp) v(xdut.xcore.gnn) v(xdut.xcore.gcp) v(xdut.xcore.gcn)
save v(xdut.xcore.fnp) v(xdut.xcore.fnn) v(xdut.xcore.snp) v(xdut.xcore.snn) v(xdut.vcmfb)
tran 0.1n 3200n 0 0.2n

let ind = v(vinp) - v(vinn)
let outd = v(voutp) - v(voutn)
let phi1p = v(phi1)
let phi2p = v(phi2)
let g4 = v(gain4)
let supply = v(vdd)

* booster outputs, fold and sink nodes and the cmfb control
let gnp = v(xdut.xcore.gnp)
let gnn = v(xdut.xcore.gnn)
let gcp = v(xdut.xcore.gcp)
let gcn = v(xdut.xcore.gcn)
let fnp = v(xdut.xcore.fnp)
let fnn = v(xdut.xcore.fnn)
let snp = v(xdut.xcore.snp)
let snn = v(xdut.xcore.snn)
let vcmfb = v(xdut.vcmfb)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ind outd phi1p phi2p g4 supply gnp gnn gcp gcn fnp fnn snp snn vcmfb
.endc

.end
