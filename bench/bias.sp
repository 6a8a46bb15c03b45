sespa_bias output currents into copies of their core loads

vsupply vdd 0 {vdd}
iref vdd ibias dc 20u
vcm vcm 0 0.85

xdut ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd 0 sespa_bias

* design values from the device ratios: the tail (80/1) copies the 120 uA
* vtail leg, six tail units of 3.2/1, at 80/19.2; the sources (750/1) copy the
* 20 uA vpsrc leg at 750/25; the sinks (MKP and MFP, 217.49/3) copy the 120 uA
* vnsnk leg, six sink units of 12.465/3, at 217.49/74.79
.param tail_design=500u source_design=600u sink_design=348.96u
.csparam tail_design={tail_design}
.csparam source_design={source_design}
.csparam sink_design={sink_design}

* vpsrc: MSP with its drain held at pa, the replica in the bias generator of
* the fold node, which is MCP's source level in the core
esource source_level 0 xdut.pa 0 1
vsource source_drain source_level 0
xsource source_drain vpsrc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=750 nf=60
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* vnsnk: MKP and MFP with their drains at ka
esink sink_level 0 xdut.ka 0 1
vsink sink_level sink_drain 0
xsink sink_drain vnsnk 0 0 sky130_fd_pr__nfet_01v8 L=3 W=168.35 nf=13
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsinksteered sink_drain vnsnk 0 0 sky130_fd_pr__nfet_01v8 L=3 W=49.14 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* vtail: MT with its drain at ta
etail tail_level 0 xdut.ta 0 1
vtailcopy tail_level tail_drain 0
xtail tail_drain vtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=25
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* the cascode gates and vcmi are judged by a copy under its cascode, through
* the current that the stack lets pass

* vcasp: MSP under MCP, output at vcm. In the core MCP carries what the input
* pair leaves of the source current (350 of 600 uA), so the copy is widened
* by 600/350 to sit at the same current density and fold level.
xcasp_source casp_fold vpsrc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=750 nf=60
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcasp casp_out vcasp casp_fold vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=822.86 nf=14
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vcasp_out casp_out vcm 0

* vcasn: MKP and MFP under MNP, output at vcm
xcasn_sink casn_fold vnsnk 0 0 sky130_fd_pr__nfet_01v8 L=3 W=168.35 nf=13
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcasn_steered casn_fold vnsnk 0 0 sky130_fd_pr__nfet_01v8 L=3 W=49.14 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcasn casn_out vcasn casn_fold 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=300 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vcasn_out vcm casn_out 0

* vcmi: MT under the four input devices with their gates at vcmi, drains at
* the fold level (pa)
xcmi_tail cmi_tail vtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=25
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcmi_1a cmi_drain vcmi cmi_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcmi_1b cmi_drain vcmi cmi_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcmi_2a cmi_drain vcmi cmi_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcmi_2b cmi_drain vcmi cmi_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
ecmi cmi_level 0 xdut.pa 0 1
vcmi_copy cmi_level cmi_drain 0

.control
set num_threads=1
op

let vtail_ua = i(vtailcopy)*1e6
let vpsrc_ua = i(vsource)*1e6
let vnsnk_ua = i(vsink)*1e6
let vcasp_ua = i(vcasp_out)*1e6
let vcasn_ua = i(vcasn_out)*1e6
let vcmi_ua = i(vcmi_copy)*1e6
print vtail_ua vpsrc_ua vnsnk_ua vcasp_ua vcasn_ua vcmi_ua

let vtail_error_pct = (i(vtailcopy)/$&tail_design - 1)*100
let vpsrc_error_pct = (i(vsource)/$&source_design - 1)*100
let vnsnk_error_pct = (i(vsink)/$&sink_design - 1)*100
let vcasp_error_pct = (i(vcasp_out)/$&source_design - 1)*100
let vcasn_error_pct = (i(vcasn_out)/$&sink_design - 1)*100
let vcmi_error_pct = (i(vcmi_copy)/$&tail_design - 1)*100
print vtail_error_pct vpsrc_error_pct vnsnk_error_pct vcasp_error_pct vcasn_error_pct vcmi_error_pct

let errors = vector(6)
let errors[0] = abs(vtail_error_pct)
let errors[1] = abs(vpsrc_error_pct)
let errors[2] = abs(vnsnk_error_pct)
let errors[3] = abs(vcasp_error_pct)
let errors[4] = abs(vcasn_error_pct)
let errors[5] = abs(vcmi_error_pct)
let worst_error_pct = maximum(errors)
print worst_error_pct
.endc

.end
