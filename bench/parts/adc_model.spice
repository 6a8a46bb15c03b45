.subckt sespa_adc_model inp inn holdp holdn track vdd vss

* complement of track
xinvn track_b track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling switches
xswnp inp track holdp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xswpp inp track_b holdp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xswnn inn track holdn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xswpn inn track_b holdn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* sampling capacitors, 1.5 pF
xcp holdp vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcn holdn vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

.ends sespa_adc_model
