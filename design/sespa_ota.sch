v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input folded-cascode OTA} -760 -700 0 0 0.5 0.5 {}
T {matches MSP} -570 -450 0 1 0.15 0.15 {}
T {600 uA in 30 source units,
wide for vdsat 0.17 V at ss_hot} 570 -450 0 0 0.15 0.15 {}
T {matches MCP} -570 -290 0 1 0.15 0.15 {}
T {lvt for the gate level at cold
vdsat 0.13 V at ss_hot} 570 -290 0 0 0.15 0.15 {}
T {matches MNP} -570 -90 0 1 0.15 0.15 {}
T {vdsat 0.10 V at ss_hot} 570 -90 0 0 0.15 0.15 {}
T {twin of M1a} -410 -170 0 1 0.15 0.15 {}
T {matches M1a} 410 -170 0 0 0.15 0.15 {}
T {wide for noise and offset,
gm/Id 16.6 at ss_hot, 0.35 pF
of gate a side with its twin} -190 -170 0 0 0.15 0.15 {}
T {matches M1a} 190 -170 0 1 0.15 0.15 {}
T {500 uA, 25 fingers
of the tail unit} 10 -50 0 0 0.15 0.15 {}
T {matches MKP} -570 110 0 1 0.15 0.15 {}
T {fixed share, L=3 for flicker,
vdsat 0.21 V at ss_hot so
its thermal noise stays low} 570 110 0 0 0.15 0.15 {}
T {matches MFP} -350 110 0 0 0.15 0.15 {}
T {steered by the CMFB
about a fifth of the sink} 350 110 0 1 0.15 0.15 {}
N -760 -560 560 -560 {lab=vdd}
N -760 240 560 240 {lab=vss}
N -560 -560 -560 -480 {lab=vdd}
N 560 -560 560 -480 {lab=vdd}
N -520 -480 520 -480 {lab=vpsrc}
N 0 -480 0 -440 {lab=vpsrc}
N -560 -450 -560 -350 {lab=fnn}
N 560 -450 560 -350 {lab=fnp}
N -560 -400 -240 -400 {lab=fnn}
N 560 -400 240 -400 {lab=fnp}
N -300 -400 -300 -260 {lab=fnn}
N 300 -400 300 -260 {lab=fnp}
N -520 -320 -480 -320 {lab=gcn}
N 520 -320 480 -320 {lab=gcp}
N -560 -320 -660 -320 {lab=vdd}
N 560 -320 660 -320 {lab=vdd}
N -560 -290 -560 -150 {lab=outn}
N 560 -290 560 -150 {lab=outp}
N -560 -220 -720 -220 {lab=outn}
N 560 -220 720 -220 {lab=outp}
N -520 -120 -480 -120 {lab=gnn}
N 520 -120 480 -120 {lab=gnp}
N -560 -120 -660 -120 {lab=vss}
N 560 -120 660 -120 {lab=vss}
N -360 -200 -240 -200 {lab=inp}
N 360 -200 240 -200 {lab=inn}
N -300 -200 -300 -170 {lab=inp}
N 300 -200 300 -170 {lab=inn}
N -400 -230 -400 -260 {lab=fnn}
N -400 -260 -200 -260 {lab=fnn}
N -200 -260 -200 -230 {lab=fnn}
N 400 -230 400 -260 {lab=fnp}
N 400 -260 200 -260 {lab=fnp}
N 200 -260 200 -230 {lab=fnp}
N -400 -200 -500 -200 {lab=vss}
N 400 -200 500 -200 {lab=vss}
N -200 -200 -100 -200 {lab=vss}
N 200 -200 100 -200 {lab=vss}
N -400 -170 -400 -140 {lab=tail}
N 400 -170 400 -140 {lab=tail}
N -200 -170 -200 -140 {lab=tail}
N 200 -170 200 -140 {lab=tail}
N -400 -140 400 -140 {lab=tail}
N 0 -110 0 -140 {lab=tail}
N 0 -80 0 240 {lab=vss}
N -40 -80 -80 -80 {lab=vtail}
N -560 -90 -560 50 {lab=snn}
N 560 -90 560 50 {lab=snp}
N -560 -20 -340 -20 {lab=snn}
N 560 -20 340 -20 {lab=snp}
N -400 -20 -400 50 {lab=snn}
N 400 -20 400 50 {lab=snp}
N -560 80 -560 240 {lab=vss}
N 560 80 560 240 {lab=vss}
N -400 80 -400 240 {lab=vss}
N 400 80 400 240 {lab=vss}
N -360 80 360 80 {lab=vcmfb}
N -300 80 -300 40 {lab=vcmfb}
N -520 80 -500 80 {lab=vnsnk}
N -500 80 -500 150 {lab=vnsnk}
N 520 80 500 80 {lab=vnsnk}
N 500 80 500 150 {lab=vnsnk}
N -500 150 500 150 {lab=vnsnk}
N -300 150 -300 190 {lab=vnsnk}
C {devices/iopin.sym} -300 -170 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} 300 -170 0 1 {name=p1 lab=inn}
C {devices/iopin.sym} 720 -220 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -720 -220 0 1 {name=p3 lab=outn}
C {devices/iopin.sym} 240 -400 0 1 {name=p4 lab=fnp}
C {devices/iopin.sym} -240 -400 0 0 {name=p5 lab=fnn}
C {devices/iopin.sym} 340 -20 0 1 {name=p6 lab=snp}
C {devices/iopin.sym} -340 -20 0 0 {name=p7 lab=snn}
C {devices/iopin.sym} 480 -320 0 1 {name=p8 lab=gcp}
C {devices/iopin.sym} -480 -320 0 0 {name=p9 lab=gcn}
C {devices/iopin.sym} 480 -120 0 1 {name=p10 lab=gnp}
C {devices/iopin.sym} -480 -120 0 0 {name=p11 lab=gnn}
C {devices/iopin.sym} -80 -80 0 1 {name=p12 lab=vtail}
C {devices/iopin.sym} 0 -440 0 0 {name=p13 lab=vpsrc}
C {devices/iopin.sym} -300 190 0 0 {name=p14 lab=vnsnk}
C {devices/iopin.sym} -300 40 0 0 {name=p15 lab=vcmfb}
C {devices/iopin.sym} -760 -560 0 1 {name=p16 lab=vdd}
C {devices/iopin.sym} -760 240 0 1 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -200 0 0 {name=M1a W=80 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -200 0 1 {name=M1b W=80 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -200 0 1 {name=M2a W=80 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -200 0 0 {name=M2b W=80 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -80 0 0 {name=MT W=80 L=1 nf=25 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -480 0 0 {name=MSP W=750 L=1 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -540 -480 0 1 {name=MSN W=750 L=1 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -320 0 0 {name=MCP W=480 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 -320 0 1 {name=MCN W=480 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -120 0 0 {name=MNP W=300 L=0.5 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 -120 0 1 {name=MNN W=300 L=0.5 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 0 {name=MKP W=168.35 L=3 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -540 80 0 1 {name=MKN W=168.35 L=3 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 80 0 0 {name=MFP W=49.14 L=3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 80 0 1 {name=MFN W=49.14 L=3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -660 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -320 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -660 -120 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 -200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 120 -140 0 0 {name=l9 sig_type=std_logic lab=tail}
