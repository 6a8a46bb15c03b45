v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Booster for the NMOS cascode gates} -680 -600 0 0 0.5 0.5 {}
T {20 uA, four M17 fingers} -490 -370 0 1 0.15 0.15 {}
T {20 uA, four M17 fingers} 490 -370 0 0 0.15 0.15 {}
T {100 uA, five source units
W trimmed for its vsd} 10 -290 0 0 0.15 0.15 {}
T {20 uA at main
cascode density} -490 -170 0 1 0.15 0.15 {}
T {20 uA at main
cascode density} 490 -170 0 0 0.15 0.15 {}
T {gm for twice the x1
bandwidth into the
cascode gates} -190 -70 0 0 0.15 0.15 {}
T {matches M2} 190 -70 0 1 0.15 0.15 {}
T {70 uA, three and a half
sink units} -490 70 0 1 0.15 0.15 {}
T {70 uA, three and a half
sink units} 490 70 0 0 0.15 0.15 {}
T {reference side} 900 -70 0 0 0.15 0.15 {}
T {2.5 uA, sized for the
common-mode phase margin} 1140 -70 0 1 0.15 0.15 {}
T {reference side} 1800 -70 0 1 0.15 0.15 {}
T {2.5 uA} 1560 -70 0 0 0.15 0.15 {}
T {5 uA, trimmed for
the load balance} 1010 70 0 1 0.15 0.15 {}
T {5 uA, trimmed for
the load balance} 1690 70 0 0 0.15 0.15 {}
T {5 uA} 1260 -250 0 0 0.15 0.15 {}
T {5 uA, a quarter of a load} 1680 -250 0 0 0.15 0.15 {}
N -680 -480 1670 -480 {lab=vdd}
N -680 140 1680 140 {lab=vss}
N -480 -480 -480 -400 {lab=vdd}
N 480 -480 480 -400 {lab=vdd}
N -440 -400 440 -400 {lab=load}
N 160 -400 160 -360 {lab=load}
N 0 -480 0 -320 {lab=vdd}
N -40 -320 -80 -320 {lab=vpsrc}
N 0 -290 0 -160 {lab=tail}
N -200 -160 200 -160 {lab=tail}
N -480 -370 -480 -230 {lab=gnp}
N 480 -370 480 -230 {lab=gnn}
N -480 -300 -640 -300 {lab=gnp}
N 480 -300 640 -300 {lab=gnn}
N -440 -200 440 -200 {lab=vcasn}
N -300 -200 -300 -240 {lab=vcasn}
N -480 -200 -580 -200 {lab=vss}
N 480 -200 580 -200 {lab=vss}
N -200 -130 -200 -160 {lab=tail}
N 200 -130 200 -160 {lab=tail}
N -240 -100 -300 -100 {lab=snp}
N 240 -100 300 -100 {lab=snn}
N -200 -100 -100 -100 {lab=vdd}
N 200 -100 100 -100 {lab=vdd}
N -200 -70 -200 -40 {lab=fp}
N -200 -40 -480 -40 {lab=fp}
N 200 -70 200 -40 {lab=fn}
N 200 -40 480 -40 {lab=fn}
N -480 -170 -480 10 {lab=fp}
N 480 -170 480 10 {lab=fn}
N -480 40 -480 140 {lab=vss}
N 480 40 480 140 {lab=vss}
N -440 40 440 40 {lab=vnsnk}
N -300 40 -300 80 {lab=vnsnk}
N 890 -100 1150 -100 {lab=vss}
N 850 -100 810 -100 {lab=vcasn}
N 1190 -100 1230 -100 {lab=sensep}
N 890 -70 890 -30 {lab=senta}
N 890 -30 1150 -30 {lab=senta}
N 1150 -30 1150 -70 {lab=senta}
N 1810 -100 1550 -100 {lab=vss}
N 1850 -100 1890 -100 {lab=vcasn}
N 1510 -100 1470 -100 {lab=sensen}
N 1810 -70 1810 -30 {lab=sentb}
N 1810 -30 1550 -30 {lab=sentb}
N 1550 -30 1550 -70 {lab=sentb}
N 1020 -30 1020 10 {lab=senta}
N 1680 -30 1680 10 {lab=sentb}
N 1020 40 1020 140 {lab=vss}
N 1680 40 1680 140 {lab=vss}
N 1060 40 1640 40 {lab=vnsnk}
N 1350 40 1350 80 {lab=vnsnk}
N 1150 -130 1150 -180 {lab=sense}
N 1150 -180 1550 -180 {lab=sense}
N 1550 -180 1550 -130 {lab=sense}
N 1250 -480 1250 -280 {lab=vdd}
N 1250 -250 1250 -180 {lab=sense}
N 1210 -280 1180 -280 {lab=sense}
N 1180 -280 1180 -220 {lab=sense}
N 1180 -220 1250 -220 {lab=sense}
N 1670 -480 1670 -280 {lab=vdd}
N 1670 -250 1670 -200 {lab=load}
N 1670 -200 1810 -200 {lab=load}
N 1810 -200 1810 -130 {lab=load}
N 1630 -280 1600 -280 {lab=load}
N 1600 -280 1600 -220 {lab=load}
N 1600 -220 1670 -220 {lab=load}
N 890 -130 890 -180 {lab=load}
C {devices/iopin.sym} -300 -100 0 1 {name=p0 lab=snp}
C {devices/iopin.sym} 300 -100 0 0 {name=p1 lab=snn}
C {devices/iopin.sym} -640 -300 0 1 {name=p2 lab=gnp}
C {devices/iopin.sym} 640 -300 0 0 {name=p3 lab=gnn}
C {devices/iopin.sym} 1230 -100 0 0 {name=p4 lab=sensep}
C {devices/iopin.sym} 1470 -100 0 1 {name=p5 lab=sensen}
C {devices/iopin.sym} -300 -240 0 0 {name=p6 lab=vcasn}
C {devices/iopin.sym} -80 -320 0 1 {name=p7 lab=vpsrc}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=vnsnk}
C {devices/iopin.sym} -680 -480 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -680 140 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -320 0 0 {name=M1 W=120.75 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -100 0 0 {name=M2 W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -100 0 1 {name=M3 W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -460 40 0 1 {name=M4 W=43.61 L=3 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=M5 W=43.61 L=3 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 -200 0 1 {name=M6 W=17.6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -200 0 0 {name=M7 W=17.6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -460 -400 0 1 {name=M8 W=8 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=M9 W=8 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1170 -100 0 1 {name=M10 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 870 -100 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1530 -100 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1830 -100 0 1 {name=M13 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 1 {name=M14 W=3.35 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 40 0 0 {name=M15 W=3.35 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1230 -280 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -280 0 0 {name=M17 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l1 sig_type=std_logic lab=load}
C {devices/lab_wire.sym} 80 -160 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -580 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -100 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -340 -40 0 0 {name=l7 sig_type=std_logic lab=fp}
C {devices/lab_wire.sym} 340 -40 0 1 {name=l8 sig_type=std_logic lab=fn}
C {devices/lab_wire.sym} 1020 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 -100 0 0 {name=l10 sig_type=std_logic lab=vcasn}
C {devices/lab_wire.sym} 1090 -30 0 0 {name=l11 sig_type=std_logic lab=senta}
C {devices/lab_wire.sym} 1680 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1890 -100 0 1 {name=l13 sig_type=std_logic lab=vcasn}
C {devices/lab_wire.sym} 1650 -30 0 0 {name=l14 sig_type=std_logic lab=sentb}
C {devices/lab_pin.sym} 1350 80 0 0 {name=l15 sig_type=std_logic lab=vnsnk}
C {devices/lab_wire.sym} 1410 -180 0 0 {name=l16 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 1770 -200 0 0 {name=l17 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 890 -180 0 0 {name=l18 sig_type=std_logic lab=load}
