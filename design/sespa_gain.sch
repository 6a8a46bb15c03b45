v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs1 unit 1 of 5,
0.25 pF} -2680 36 0 0 0.18 0.18 {}
T {cs1 unit 2 of 5,
0.25 pF} -2490 36 0 0 0.18 0.18 {}
T {cs1 unit 3 of 5,
0.25 pF} -2300 36 0 0 0.18 0.18 {}
T {cs1 unit 4 of 5,
0.25 pF} -2110 36 0 0 0.18 0.18 {}
T {cs1 unit 5 of 5,
0.25 pF} -1920 36 0 0 0.18 0.18 {}
T {cx unit 1 of 3,
joins cs in x4
or cf in x1} -1680 36 0 0 0.18 0.18 {}
T {cx unit 2 of 3,
joins cs in x4
or cf in x1} -1490 36 0 0 0.18 0.18 {}
T {cx unit 3 of 3,
joins cs in x4
or cf in x1} -1300 36 0 0 0.18 0.18 {}
T {cf unit 1 of 2,
permanent
feedback} -980 36 0 0 0.18 0.18 {}
T {cf unit 2 of 2,
permanent
feedback} -790 36 0 0 0.18 0.18 {}
T {carries vcmi, ron 0.86 kohm
max at ss_cold} -1684 -298 0 0 0.18 0.18 {}
T {carries 0.95 V to vdd,
drain on the sum node} -1460 -298 0 0 0.18 0.18 {}
T {ron 0.86 kohm max at
ss_cold, tau 1.1 ns} -2544 342 0 0 0.18 0.18 {}
T {carries 0.95 V to vdd
for the input} -2320 342 0 0 0.18 0.18 {}
T {same size as the cs1
switch, tau 0.6 ns} -1684 342 0 0 0.18 0.18 {}
T {carries 0.95 V to vdd
for the input} -1460 342 0 0 0.18 0.18 {}
T {in the x1 loop, ron 167 ohm
max at ss_cold} -1074 342 0 0 0.18 0.18 {}
T {carries 0.95 V to vdd,
drain on out} -850 342 0 0 0.18 0.18 {}
T {ron 48 ohm at vcm ss_cold,
gm r 0.17} -534 342 0 0 0.18 0.18 {}
T {carries 0.95 V to vdd,
75 ohm max at ss_cold} -310 342 0 0 0.18 0.18 {}
T {summing-node reset to vcmi on p1e} -1780 -345 0 0 0.25 0.25 {}
T {input sampling, cs1 on p1, cx on p1x} -3240 465 0 0 0.25 0.25 {}
T {x1 range, cx bottom plate to outp on static g1} -1074 395 0 0 0.25 0.25 {}
T {output reset to vcm on p1} -534 395 0 0 0.25 0.25 {}
T {cs1 unit 1 of 5,
0.25 pF} 2680 36 0 1 0.18 0.18 {}
T {cs1 unit 2 of 5,
0.25 pF} 2490 36 0 1 0.18 0.18 {}
T {cs1 unit 3 of 5,
0.25 pF} 2300 36 0 1 0.18 0.18 {}
T {cs1 unit 4 of 5,
0.25 pF} 2110 36 0 1 0.18 0.18 {}
T {cs1 unit 5 of 5,
0.25 pF} 1920 36 0 1 0.18 0.18 {}
T {cx unit 1 of 3,
joins cs in x4
or cf in x1} 1680 36 0 1 0.18 0.18 {}
T {cx unit 2 of 3,
joins cs in x4
or cf in x1} 1490 36 0 1 0.18 0.18 {}
T {cx unit 3 of 3,
joins cs in x4
or cf in x1} 1300 36 0 1 0.18 0.18 {}
T {cf unit 1 of 2,
permanent
feedback} 980 36 0 1 0.18 0.18 {}
T {cf unit 2 of 2,
permanent
feedback} 790 36 0 1 0.18 0.18 {}
T {carries vcmi, ron 0.86 kohm
max at ss_cold} 1684 -298 0 1 0.18 0.18 {}
T {carries 0.95 V to vdd,
drain on the sum node} 1460 -298 0 1 0.18 0.18 {}
T {ron 0.86 kohm max at
ss_cold, tau 1.1 ns} 2544 342 0 1 0.18 0.18 {}
T {carries 0.95 V to vdd
for the input} 2320 342 0 1 0.18 0.18 {}
T {same size as the cs1
switch, tau 0.6 ns} 1684 342 0 1 0.18 0.18 {}
T {carries 0.95 V to vdd
for the input} 1460 342 0 1 0.18 0.18 {}
T {in the x1 loop, ron 167 ohm
max at ss_cold} 1074 342 0 1 0.18 0.18 {}
T {carries 0.95 V to vdd,
drain on out} 850 342 0 1 0.18 0.18 {}
T {ron 48 ohm at vcm ss_cold,
gm r 0.17} 534 342 0 1 0.18 0.18 {}
T {carries 0.95 V to vdd,
75 ohm max at ss_cold} 310 342 0 1 0.18 0.18 {}
T {summing-node reset to vcmi on p1e} 1780 -345 0 1 0.25 0.25 {}
T {input sampling, cs1 on p1, cx on p1x} 3240 465 0 1 0.25 0.25 {}
T {x1 range, cx bottom plate to outn on static g1} 1074 395 0 1 0.25 0.25 {}
T {output reset to vcm on p1} 534 395 0 1 0.25 0.25 {}
T {cs1 short in the loop,
167 ohm max at ss_cold} -84 -328 0 0 0.18 0.18 {}
T {carries 0.95 V to vdd} 140 -328 0 0 0.18 0.18 {}
T {cx short in x4, same size
as the cs1 short} -84 652 0 0 0.18 0.18 {}
T {carries 0.95 V to vdd} 140 652 0 0 0.18 0.18 {}
T {bottom-plate shorts in phase 2} -180 -520 0 0 0.25 0.25 {}
T {sespa_gain} -3300 -720 0 0 0.6 0.6 {}
T {side p} -3000 -580 0 0 0.4 0.4 {}
T {side n} 3000 -580 0 1 0.4 0.4 {}
N -2700 -60 -2700 -30 {}
N -2700 30 -2700 80 {}
N -2510 -60 -2510 -30 {}
N -2510 30 -2510 80 {}
N -2320 -60 -2320 -30 {}
N -2320 30 -2320 80 {}
N -2130 -60 -2130 -30 {}
N -2130 30 -2130 80 {}
N -1940 -60 -1940 -30 {}
N -1940 30 -1940 80 {}
N -2700 80 -2560 80 {}
N -2560 80 -2510 80 {}
N -2510 80 -2320 80 {}
N -2320 80 -2130 80 {}
N -2130 80 -1940 80 {}
N -1700 -60 -1700 -30 {}
N -1700 30 -1700 80 {}
N -1510 -60 -1510 -30 {}
N -1510 30 -1510 80 {}
N -1320 -60 -1320 -30 {}
N -1320 30 -1320 80 {}
N -1700 80 -1510 80 {}
N -1510 80 -1320 80 {}
N -1000 -60 -1000 -30 {}
N -1000 30 -1000 80 {}
N -810 -60 -810 -30 {}
N -810 30 -810 80 {}
N -1000 80 -810 80 {}
N -2700 -60 -2510 -60 {}
N -2510 -60 -2320 -60 {}
N -2320 -60 -2130 -60 {}
N -2130 -60 -1940 -60 {}
N -1940 -60 -1700 -60 {}
N -1700 -60 -1510 -60 {}
N -1510 -60 -1320 -60 {}
N -1320 -60 -1000 -60 {}
N -1000 -60 -810 -60 {}
N -810 -60 -280 -60 {}
N -1700 -260 -1700 -230 {}
N -1700 -260 -1420 -260 {}
N -1420 -260 -1420 -230 {}
N -1700 -170 -1700 -140 {}
N -1700 -140 -1420 -140 {}
N -1420 -170 -1420 -140 {}
N -1780 -200 -1740 -200 {}
N -1500 -200 -1460 -200 {}
N -1700 -200 -1630 -200 {}
N -1420 -200 -1330 -200 {}
N -1700 -140 -1700 -60 {}
N -1420 -260 0 -260 {}
N -2560 210 -2560 240 {}
N -2560 210 -2280 210 {}
N -2280 210 -2280 240 {}
N -2560 300 -2560 330 {}
N -2560 330 -2280 330 {}
N -2280 300 -2280 330 {}
N -2640 270 -2600 270 {}
N -2360 270 -2320 270 {}
N -2560 270 -2490 270 {}
N -2280 270 -2190 270 {}
N -2560 80 -2560 210 {}
N -1700 210 -1700 240 {}
N -1700 210 -1420 210 {}
N -1420 210 -1420 240 {}
N -1700 300 -1700 330 {}
N -1700 330 -1420 330 {}
N -1420 300 -1420 330 {}
N -1780 270 -1740 270 {}
N -1500 270 -1460 270 {}
N -1700 270 -1630 270 {}
N -1420 270 -1330 270 {}
N -1700 80 -1700 210 {}
N -3300 450 -2560 450 {}
N -2560 450 -1700 450 {}
N -2560 330 -2560 450 {}
N -1700 330 -1700 450 {}
N -2810 80 -2700 80 {}
N -2810 -460 -2810 -120 {}
N -2810 -120 -2810 80 {}
N -2810 -460 -350 -460 {}
N -810 80 -550 80 {}
N -550 80 -280 80 {}
N -1090 210 -1090 240 {}
N -1090 210 -810 210 {}
N -810 210 -810 240 {}
N -1090 300 -1090 330 {}
N -1090 330 -810 330 {}
N -810 300 -810 330 {}
N -1170 270 -1130 270 {}
N -890 270 -850 270 {}
N -1090 270 -1020 270 {}
N -810 270 -720 270 {}
N -1090 80 -1090 210 {}
N -1090 80 -1000 80 {}
N -550 210 -550 240 {}
N -550 210 -270 210 {}
N -270 210 -270 240 {}
N -550 300 -550 330 {}
N -550 330 -270 330 {}
N -270 300 -270 330 {}
N -630 270 -590 270 {}
N -350 270 -310 270 {}
N -550 270 -480 270 {}
N -270 270 -180 270 {}
N -550 80 -550 210 {}
N -270 330 0 330 {}
N -1320 80 -1250 80 {}
N -1250 80 -1250 460 {}
N -1250 460 -1250 520 {}
N -1250 520 -1090 520 {}
N -1090 520 -350 520 {}
N -1090 330 -1090 520 {}
N 2700 -60 2700 -30 {}
N 2700 30 2700 80 {}
N 2510 -60 2510 -30 {}
N 2510 30 2510 80 {}
N 2320 -60 2320 -30 {}
N 2320 30 2320 80 {}
N 2130 -60 2130 -30 {}
N 2130 30 2130 80 {}
N 1940 -60 1940 -30 {}
N 1940 30 1940 80 {}
N 1940 80 2130 80 {}
N 2130 80 2320 80 {}
N 2320 80 2510 80 {}
N 2510 80 2560 80 {}
N 2560 80 2700 80 {}
N 1700 -60 1700 -30 {}
N 1700 30 1700 80 {}
N 1510 -60 1510 -30 {}
N 1510 30 1510 80 {}
N 1320 -60 1320 -30 {}
N 1320 30 1320 80 {}
N 1320 80 1510 80 {}
N 1510 80 1700 80 {}
N 1000 -60 1000 -30 {}
N 1000 30 1000 80 {}
N 810 -60 810 -30 {}
N 810 30 810 80 {}
N 810 80 1000 80 {}
N 280 -60 810 -60 {}
N 810 -60 1000 -60 {}
N 1000 -60 1320 -60 {}
N 1320 -60 1510 -60 {}
N 1510 -60 1700 -60 {}
N 1700 -60 1940 -60 {}
N 1940 -60 2130 -60 {}
N 2130 -60 2320 -60 {}
N 2320 -60 2510 -60 {}
N 2510 -60 2700 -60 {}
N 1700 -260 1700 -230 {}
N 1420 -260 1700 -260 {}
N 1420 -260 1420 -230 {}
N 1700 -170 1700 -140 {}
N 1420 -140 1700 -140 {}
N 1420 -170 1420 -140 {}
N 1740 -200 1780 -200 {}
N 1460 -200 1500 -200 {}
N 1630 -200 1700 -200 {}
N 1330 -200 1420 -200 {}
N 1700 -140 1700 -60 {}
N 0 -260 1420 -260 {}
N 2560 210 2560 240 {}
N 2280 210 2560 210 {}
N 2280 210 2280 240 {}
N 2560 300 2560 330 {}
N 2280 330 2560 330 {}
N 2280 300 2280 330 {}
N 2600 270 2640 270 {}
N 2320 270 2360 270 {}
N 2490 270 2560 270 {}
N 2190 270 2280 270 {}
N 2560 80 2560 210 {}
N 1700 210 1700 240 {}
N 1420 210 1700 210 {}
N 1420 210 1420 240 {}
N 1700 300 1700 330 {}
N 1420 330 1700 330 {}
N 1420 300 1420 330 {}
N 1740 270 1780 270 {}
N 1460 270 1500 270 {}
N 1630 270 1700 270 {}
N 1330 270 1420 270 {}
N 1700 80 1700 210 {}
N 2560 450 3300 450 {}
N 1700 450 2560 450 {}
N 2560 330 2560 450 {}
N 1700 330 1700 450 {}
N 2700 80 2810 80 {}
N 2810 -460 2810 -120 {}
N 2810 -120 2810 80 {}
N 350 -460 2810 -460 {}
N 280 80 550 80 {}
N 550 80 810 80 {}
N 1090 210 1090 240 {}
N 810 210 1090 210 {}
N 810 210 810 240 {}
N 1090 300 1090 330 {}
N 810 330 1090 330 {}
N 810 300 810 330 {}
N 1130 270 1170 270 {}
N 850 270 890 270 {}
N 1020 270 1090 270 {}
N 720 270 810 270 {}
N 1090 80 1090 210 {}
N 1000 80 1090 80 {}
N 550 210 550 240 {}
N 270 210 550 210 {}
N 270 210 270 240 {}
N 550 300 550 330 {}
N 270 330 550 330 {}
N 270 300 270 330 {}
N 590 270 630 270 {}
N 310 270 350 270 {}
N 480 270 550 270 {}
N 180 270 270 270 {}
N 550 80 550 210 {}
N 0 330 270 330 {}
N 1250 80 1320 80 {}
N 1250 80 1250 460 {}
N 1250 460 1250 520 {}
N 350 520 1090 520 {}
N 1090 520 1250 520 {}
N 1090 330 1090 520 {}
N -100 -460 -100 -430 {}
N -100 -460 180 -460 {}
N 180 -460 180 -430 {}
N -100 -370 -100 -340 {}
N -100 -340 180 -340 {}
N 180 -370 180 -340 {}
N -180 -400 -140 -400 {}
N 100 -400 140 -400 {}
N -100 -400 -30 -400 {}
N 180 -400 270 -400 {}
N -350 -460 -100 -460 {}
N 350 -460 350 -340 {}
N 180 -340 350 -340 {}
N -100 520 -100 550 {}
N -100 520 180 520 {}
N 180 520 180 550 {}
N -100 610 -100 640 {}
N -100 640 180 640 {}
N 180 610 180 640 {}
N -180 580 -140 580 {}
N 100 580 140 580 {}
N -100 580 -30 580 {}
N 180 580 270 580 {}
N -350 520 -100 520 {}
N 350 520 350 640 {}
N 180 640 350 640 {}
N 0 -260 0 -210 {}
N 0 330 0 380 {}
C {devices/iopin.sym} -3300 450 0 1 {name=p1 lab=vinp}
C {devices/iopin.sym} 3300 450 0 0 {name=p2 lab=vinn}
C {devices/iopin.sym} -280 -60 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} 280 -60 0 1 {name=p4 lab=sumn}
C {devices/iopin.sym} -280 80 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} 280 80 0 1 {name=p6 lab=outn}
C {devices/iopin.sym} 0 380 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 0 -210 0 0 {name=p8 lab=vcmi}
C {devices/iopin.sym} -3300 -460 0 1 {name=p9 lab=p1e}
C {devices/iopin.sym} -3300 -420 0 1 {name=p10 lab=p1eb}
C {devices/iopin.sym} -3300 -380 0 1 {name=p11 lab=p1}
C {devices/iopin.sym} -3300 -340 0 1 {name=p12 lab=p1b}
C {devices/iopin.sym} -3300 -220 0 1 {name=p13 lab=p2}
C {devices/iopin.sym} -3300 -180 0 1 {name=p14 lab=p2b}
C {devices/iopin.sym} -3300 -300 0 1 {name=p15 lab=p1x}
C {devices/iopin.sym} -3300 -260 0 1 {name=p16 lab=p1xb}
C {devices/iopin.sym} -3300 -140 0 1 {name=p17 lab=p2x}
C {devices/iopin.sym} -3300 -100 0 1 {name=p18 lab=p2xb}
C {devices/iopin.sym} -3300 -60 0 1 {name=p19 lab=g1}
C {devices/iopin.sym} -3300 -20 0 1 {name=p20 lab=g1b}
C {devices/iopin.sym} -3300 20 0 1 {name=p21 lab=vdd}
C {devices/iopin.sym} -3300 60 0 1 {name=p22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2700 0 0 0 {name=Csp1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2510 0 0 0 {name=Csp2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2320 0 0 0 {name=Csp3 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2130 0 0 0 {name=Csp4 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1940 0 0 0 {name=Csp5 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1700 0 0 0 {name=Cxp1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1510 0 0 0 {name=Cxp2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1320 0 0 0 {name=Cxp3 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 0 0 0 {name=Cfp1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -810 0 0 0 {name=Cfp2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 1 {name=Csn1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2510 0 0 1 {name=Csn2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 0 0 1 {name=Csn3 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2130 0 0 1 {name=Csn4 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 0 0 1 {name=Csn5 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 1 {name=Cxn1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1510 0 0 1 {name=Cxn2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 1 {name=Cxn3 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 1 {name=Cfn1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 0 0 1 {name=Cfn2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1720 -200 2 1 {name=MNsrp W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -200 0 0 {name=MPsrp W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2580 270 0 0 {name=MNisp W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2300 270 2 1 {name=MPisp W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1720 270 0 0 {name=MNixp W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 270 2 1 {name=MPixp W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -570 270 0 0 {name=MNorp W=100 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -290 270 2 1 {name=MPorp W=220 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1110 270 0 0 {name=MNgp W=44 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -830 270 2 1 {name=MPgp W=100 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -200 2 0 {name=MNsrn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -200 0 1 {name=MPsrn W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 270 0 1 {name=MNisn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 270 2 0 {name=MPisn W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 270 0 1 {name=MNixn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 270 2 0 {name=MPixn W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 570 270 0 1 {name=MNorn W=100 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 290 270 2 0 {name=MPorn W=220 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1110 270 0 1 {name=MNgn W=44 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 830 270 2 0 {name=MPgn W=100 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -400 0 0 {name=MNbs W=44 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -400 2 1 {name=MPbs W=100 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 580 0 0 {name=MNbx W=44 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 580 2 1 {name=MPbx W=100 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1780 -200 0 0 {name=l1 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} -1500 -200 0 0 {name=l2 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} -1630 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1330 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2640 270 0 0 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -2360 270 0 0 {name=l6 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -2490 270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2190 270 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1780 270 0 0 {name=l9 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} -1500 270 0 0 {name=l10 sig_type=std_logic lab=p1xb}
C {devices/lab_pin.sym} -1630 270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1330 270 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -2810 -120 0 1 {name=l13 lab=bsp}
C {devices/lab_pin.sym} -1170 270 0 0 {name=l14 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -890 270 0 0 {name=l15 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} -1020 270 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -720 270 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -630 270 0 0 {name=l18 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -350 270 0 0 {name=l19 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -480 270 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -1250 460 0 1 {name=l22 lab=bxp}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l23 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l24 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} 1630 -200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 270 0 1 {name=l27 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2360 270 0 1 {name=l28 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2490 270 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2190 270 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 270 0 1 {name=l31 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l32 sig_type=std_logic lab=p1xb}
C {devices/lab_pin.sym} 1630 270 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1330 270 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2810 -120 0 0 {name=l35 lab=bsn}
C {devices/lab_pin.sym} 1170 270 0 1 {name=l36 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 890 270 0 1 {name=l37 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 270 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 270 0 1 {name=l40 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 350 270 0 1 {name=l41 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 480 270 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1250 460 0 0 {name=l44 lab=bxn}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l45 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l46 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} -30 -400 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 580 0 0 {name=l49 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 100 580 0 0 {name=l50 sig_type=std_logic lab=p2xb}
C {devices/lab_pin.sym} -30 580 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 580 0 1 {name=l52 sig_type=std_logic lab=vdd}
