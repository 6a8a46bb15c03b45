v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Booster for the PMOS cascode gates} -680 -600 0 0 0.5 0.5 {}
T {60 uA, three source units} -490 -370 0 1 0.15 0.15 {}
T {60 uA, three source units} 490 -370 0 0 0.15 0.15 {}
T {gm for twice the x1
bandwidth into the
cascode gates} -190 -240 0 0 0.15 0.15 {}
T {matches M2} 190 -240 0 1 0.15 0.15 {}
T {20 uA at half the main
cascode density, vsd for M4} -490 -130 0 1 0.15 0.15 {}
T {matches M6} 490 -130 0 0 0.15 0.15 {}
T {80 uA, W trimmed for
its vds above the unit} 10 -30 0 0 0.15 0.15 {}
T {20 uA, four M17 fingers} -490 50 0 1 0.15 0.15 {}
T {20 uA, four M17 fingers} 490 50 0 0 0.15 0.15 {}
T {5 uA, trimmed for
the load balance} 1010 -270 0 1 0.15 0.15 {}
T {5 uA, trimmed for
the load balance} 1690 -270 0 0 0.15 0.15 {}
T {reference side} 900 -130 0 0 0.15 0.15 {}
T {wide, keeps senta
under the fold level} 1140 -130 0 1 0.15 0.15 {}
T {reference side} 1800 -130 0 1 0.15 0.15 {}
T {wide, keeps sentb
under the fold level} 1560 -130 0 0 0.15 0.15 {}
T {5 uA} 1260 50 0 0 0.15 0.15 {}
T {5 uA, a quarter of a load} 1680 50 0 0 0.15 0.15 {}
N -680 -480 1680 -480 {lab=vdd}
N -680 120 1670 120 {lab=vss}
N -480 -480 -480 -400 {lab=vdd}
N 480 -480 480 -400 {lab=vdd}
N -440 -400 440 -400 {lab=vpsrc}
N -300 -400 -300 -360 {lab=vpsrc}
N -480 -370 -480 -190 {lab=fp}
N 480 -370 480 -190 {lab=fn}
N -480 -330 -200 -330 {lab=fp}
N -200 -330 -200 -300 {lab=fp}
N 480 -330 200 -330 {lab=fn}
N 200 -330 200 -300 {lab=fn}
N -240 -270 -300 -270 {lab=fnp}
N 240 -270 300 -270 {lab=fnn}
N -200 -270 -100 -270 {lab=vss}
N 200 -270 100 -270 {lab=vss}
N -200 -240 -200 -210 {lab=tail}
N 200 -240 200 -210 {lab=tail}
N -200 -210 200 -210 {lab=tail}
N -440 -160 440 -160 {lab=vcasp}
N -300 -160 -300 -120 {lab=vcasp}
N -480 -160 -580 -160 {lab=vdd}
N 480 -160 580 -160 {lab=vdd}
N -480 -130 -480 -10 {lab=gcp}
N 480 -130 480 -10 {lab=gcn}
N -480 -70 -640 -70 {lab=gcp}
N 480 -70 640 -70 {lab=gcn}
N 0 -90 0 -210 {lab=tail}
N 0 -60 0 120 {lab=vss}
N -40 -60 -80 -60 {lab=vtail}
N -480 20 -480 120 {lab=vss}
N 480 20 480 120 {lab=vss}
N -440 20 440 20 {lab=load}
N 160 20 160 60 {lab=load}
N 1020 -480 1020 -300 {lab=vdd}
N 1680 -480 1680 -300 {lab=vdd}
N 1020 -270 1020 -230 {lab=senta}
N 1680 -270 1680 -230 {lab=sentb}
N 1060 -300 1640 -300 {lab=vpsrc}
N 1350 -300 1350 -340 {lab=vpsrc}
N 890 -160 1150 -160 {lab=vdd}
N 850 -160 810 -160 {lab=vcasp}
N 1190 -160 1230 -160 {lab=sensep}
N 890 -190 890 -230 {lab=senta}
N 890 -230 1150 -230 {lab=senta}
N 1150 -230 1150 -190 {lab=senta}
N 1810 -160 1550 -160 {lab=vdd}
N 1850 -160 1890 -160 {lab=vcasp}
N 1510 -160 1470 -160 {lab=sensen}
N 1810 -190 1810 -230 {lab=sentb}
N 1810 -230 1550 -230 {lab=sentb}
N 1550 -230 1550 -190 {lab=sentb}
N 1150 -130 1150 -80 {lab=sense}
N 1150 -80 1550 -80 {lab=sense}
N 1550 -80 1550 -130 {lab=sense}
N 1250 20 1250 120 {lab=vss}
N 1250 -10 1250 -80 {lab=sense}
N 1210 20 1180 20 {lab=sense}
N 1180 20 1180 -40 {lab=sense}
N 1180 -40 1250 -40 {lab=sense}
N 1670 20 1670 120 {lab=vss}
N 1670 -10 1670 -100 {lab=load}
N 1670 -100 1810 -100 {lab=load}
N 1810 -100 1810 -130 {lab=load}
N 1630 20 1600 20 {lab=load}
N 1600 20 1600 -40 {lab=load}
N 1600 -40 1670 -40 {lab=load}
N 890 -130 890 -80 {lab=load}
C {devices/iopin.sym} -300 -270 0 1 {name=p0 lab=fnp}
C {devices/iopin.sym} 300 -270 0 0 {name=p1 lab=fnn}
C {devices/iopin.sym} -640 -70 0 1 {name=p2 lab=gcp}
C {devices/iopin.sym} 640 -70 0 0 {name=p3 lab=gcn}
C {devices/iopin.sym} 1230 -160 0 0 {name=p4 lab=sensep}
C {devices/iopin.sym} 1470 -160 0 1 {name=p5 lab=sensen}
C {devices/iopin.sym} -300 -120 0 0 {name=p6 lab=vcasp}
C {devices/iopin.sym} -80 -60 0 1 {name=p7 lab=vtail}
C {devices/iopin.sym} -300 -360 0 0 {name=p8 lab=vpsrc}
C {devices/iopin.sym} -680 -480 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -680 120 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=M1 W=12.0 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -270 0 0 {name=M2 W=24 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -270 0 1 {name=M3 W=24 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -460 -400 0 1 {name=M4 W=75.0 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=M5 W=75.0 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -160 0 1 {name=M6 W=56.4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -160 0 0 {name=M7 W=56.4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -460 20 0 1 {name=M8 W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=M9 W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1170 -160 0 1 {name=M10 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 870 -160 0 0 {name=M11 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1530 -160 0 0 {name=M12 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1830 -160 0 1 {name=M13 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 1 {name=M14 W=5.24 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=M15 W=5.24 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 20 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 20 0 0 {name=M17 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -340 -330 0 0 {name=l1 sig_type=std_logic lab=fp}
C {devices/lab_wire.sym} 340 -330 0 1 {name=l2 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 80 -210 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -580 -160 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 60 0 1 {name=l8 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1350 -340 0 0 {name=l9 sig_type=std_logic lab=vpsrc}
C {devices/lab_wire.sym} 1020 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 810 -160 0 0 {name=l11 sig_type=std_logic lab=vcasp}
C {devices/lab_wire.sym} 1090 -230 0 0 {name=l12 sig_type=std_logic lab=senta}
C {devices/lab_wire.sym} 1680 -160 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1890 -160 0 1 {name=l14 sig_type=std_logic lab=vcasp}
C {devices/lab_wire.sym} 1650 -230 0 0 {name=l15 sig_type=std_logic lab=sentb}
C {devices/lab_wire.sym} 1410 -80 0 0 {name=l16 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 1770 -100 0 0 {name=l17 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 890 -80 0 0 {name=l18 sig_type=std_logic lab=load}
