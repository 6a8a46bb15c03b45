* the core as extracted, two devices and a wiring capacitor, and a bias schematic
.subckt sespa_core inp inn fnp tail vdd vss
X3 fnp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1p as=1p w=20 l=0.5
X7 fnp vpsrc vdd vdd sky130_fd_pr__pfet_01v8
+ w=16.67 l=1
Cw1 fnp vss 1.5f
.ends
.subckt sespa_bias vpsrc vdd vss
xmp2 vpsrc vpsrc vdd vdd sky130_fd_pr__pfet_01v8 w=16.67 l=1
.ends
