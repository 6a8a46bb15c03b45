* the core as extracted, a device of three fingers (X3, X4 and X5, X5 with
* drain and source swapped), one more device and a wiring capacitor, and a
* bias schematic
.subckt sespa_core inp inn fnp tail vdd vss
X3 fnp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1p as=1p w=20 l=0.5
X4 fnp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1p as=1p w=20 l=0.5
X5 tail inp fnp vss sky130_fd_pr__nfet_01v8_lvt ad=1p as=1p w=20 l=0.5
X7 fnp vpsrc vdd vdd sky130_fd_pr__pfet_01v8
+ w=16.67 l=1
Cw1 fnp vss 1.5f
.ends
.subckt sespa_bias vpsrc vdd vss
xmp2 vpsrc vpsrc vdd vdd sky130_fd_pr__pfet_01v8 w=16.67 l=1
.ends
