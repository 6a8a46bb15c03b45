.subckt sespa_pixel_model out drive bias select vdd vss

* floating diffusion drive
rdrive drive gate 10k

* source follower
xfollow vdd gate column vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* column current, about 40 uA at tt
xbiasp sink_gate sink_gate bias bias sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xbiasn sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink column sink_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58

* line capacitance, 1 pF
xline column vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* column switch
xselectn column select out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xselectp column select_b out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xinvn select_b select vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp select_b select vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sespa_pixel_model
