v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -1580 -880 0 0 0.5 0.5 {}
T {small, cancels NMOS charge} -1250 -300 0 0 0.15 0.15 {}
T {small, cancels NMOS charge} 1250 -300 0 1 0.15 0.15 {}
T {small, little charge on vcmfb} -970 -290 0 0 0.15 0.15 {}
T {small, little charge on vcmfb} 970 -290 0 1 0.15 0.15 {}
T {carries the upper output swing} -1250 40 0 0 0.15 0.15 {}
T {carries the upper output swing} 1250 40 0 1 0.15 0.15 {}
T {tau with Cr about 2 ns
at ss_cold} -970 30 0 0 0.15 0.15 {}
T {tau with Cr about 2 ns
at ss_cold} 970 30 0 1 0.15 0.15 {}
T {small, cancels NMOS charge} -550 -300 0 0 0.15 0.15 {}
T {small, cancels NMOS charge} 550 -300 0 1 0.15 0.15 {}
T {small, carries the
low sink bias} -270 -290 0 0 0.15 0.15 {}
T {small, carries the
low sink bias} 270 -290 0 1 0.15 0.15 {}
T {small, cancels NMOS charge} -550 40 0 0 0.15 0.15 {}
T {small, cancels NMOS charge} 550 40 0 1 0.15 0.15 {}
T {under 25 kOhm at
ss_cold mid-rail} -270 30 0 0 0.15 0.15 {}
T {under 25 kOhm at
ss_cold mid-rail} 270 30 0 1 0.15 0.15 {}
T {equal to Cc, halves
the error per cycle} -765 -120 0 0 0.15 0.15 {}
T {equal to Cc, halves
the error per cycle} 765 -120 0 1 0.15 0.15 {}
T {about 0.1 pF
top plate on vcmfb} -1445 -120 0 0 0.15 0.15 {}
T {about 0.1 pF
top plate on vcmfb} 1445 -120 0 1 0.15 0.15 {}
N -1300 -330 -1330 -330 {lab=p2b}
N 1300 -330 1330 -330 {lab=p2b}
N -1020 -330 -1050 -330 {lab=p2}
N 1020 -330 1050 -330 {lab=p2}
N -1260 -330 -1170 -330 {lab=vdd}
N 1260 -330 1170 -330 {lab=vdd}
N -980 -330 -890 -330 {lab=vss}
N 980 -330 890 -330 {lab=vss}
N -1300 0 -1330 0 {lab=p2b}
N 1300 0 1330 0 {lab=p2b}
N -1020 0 -1050 0 {lab=p2}
N 1020 0 1050 0 {lab=p2}
N -1260 0 -1170 0 {lab=vdd}
N 1260 0 1170 0 {lab=vdd}
N -980 0 -890 0 {lab=vss}
N 980 0 890 0 {lab=vss}
N -600 -330 -630 -330 {lab=p1b}
N 600 -330 630 -330 {lab=p1b}
N -320 -330 -350 -330 {lab=p1}
N 320 -330 350 -330 {lab=p1}
N -560 -330 -470 -330 {lab=vdd}
N 560 -330 470 -330 {lab=vdd}
N -280 -330 -190 -330 {lab=vss}
N 280 -330 190 -330 {lab=vss}
N -600 0 -630 0 {lab=p1b}
N 600 0 630 0 {lab=p1b}
N -320 0 -350 0 {lab=p1}
N 320 0 350 0 {lab=p1}
N -560 0 -470 0 {lab=vdd}
N 560 0 470 0 {lab=vdd}
N -280 0 -190 0 {lab=vss}
N 280 0 190 0 {lab=vss}
N -1260 -360 -1260 -520 {lab=vcmfb}
N 1260 -360 1260 -520 {lab=vcmfb}
N -1260 -420 -980 -420 {lab=vcmfb}
N -980 -420 -980 -360 {lab=vcmfb}
N 1260 -420 980 -420 {lab=vcmfb}
N 980 -420 980 -360 {lab=vcmfb}
N -1460 -520 1460 -520 {lab=vcmfb}
N 0 -520 0 -560 {lab=vcmfb}
N -560 -360 -560 -420 {lab=vnsnk}
N -560 -420 -280 -420 {lab=vnsnk}
N -280 -420 -280 -360 {lab=vnsnk}
N 560 -360 560 -420 {lab=vnsnk}
N 560 -420 280 -420 {lab=vnsnk}
N 280 -420 280 -360 {lab=vnsnk}
N -280 -420 280 -420 {lab=vnsnk}
N 0 -420 0 -380 {lab=vnsnk}
N -1260 -300 -1260 -240 {lab=refresh_top_p}
N -1260 -240 -280 -240 {lab=refresh_top_p}
N -280 -240 -280 -300 {lab=refresh_top_p}
N 1260 -300 1260 -240 {lab=refresh_top_n}
N 1260 -240 280 -240 {lab=refresh_top_n}
N 280 -240 280 -300 {lab=refresh_top_n}
N -980 -300 -980 -240 {lab=refresh_top_p}
N 980 -300 980 -240 {lab=refresh_top_n}
N -560 -300 -560 -240 {lab=refresh_top_p}
N 560 -300 560 -240 {lab=refresh_top_n}
N -1260 -30 -1260 -80 {lab=refresh_bottom_p}
N -1260 -80 -280 -80 {lab=refresh_bottom_p}
N -280 -80 -280 -30 {lab=refresh_bottom_p}
N 1260 -30 1260 -80 {lab=refresh_bottom_n}
N 1260 -80 280 -80 {lab=refresh_bottom_n}
N 280 -80 280 -30 {lab=refresh_bottom_n}
N -980 -30 -980 -80 {lab=refresh_bottom_p}
N 980 -30 980 -80 {lab=refresh_bottom_n}
N -560 -30 -560 -80 {lab=refresh_bottom_p}
N 560 -30 560 -80 {lab=refresh_bottom_n}
N -780 -190 -780 -240 {lab=refresh_top_p}
N 780 -190 780 -240 {lab=refresh_top_n}
N -780 -130 -780 -80 {lab=refresh_bottom_p}
N 780 -130 780 -80 {lab=refresh_bottom_n}
N -560 30 -560 100 {lab=vcm}
N -560 100 -280 100 {lab=vcm}
N -280 100 -280 30 {lab=vcm}
N 560 30 560 100 {lab=vcm}
N 560 100 280 100 {lab=vcm}
N 280 100 280 30 {lab=vcm}
N -280 100 280 100 {lab=vcm}
N 0 100 0 60 {lab=vcm}
N -1260 30 -1260 100 {lab=outp}
N -1260 100 -980 100 {lab=outp}
N -980 100 -980 30 {lab=outp}
N 1260 30 1260 100 {lab=outn}
N 1260 100 980 100 {lab=outn}
N 980 100 980 30 {lab=outn}
N -1260 100 -1560 100 {lab=outp}
N 1260 100 1560 100 {lab=outn}
N -1460 -190 -1460 -520 {lab=vcmfb}
N 1460 -190 1460 -520 {lab=vcmfb}
N -1460 -130 -1460 100 {lab=outp}
N 1460 -130 1460 100 {lab=outn}
C {devices/iopin.sym} -1560 100 0 1 {name=p0 lab=outp}
C {devices/iopin.sym} 1560 100 0 0 {name=p1 lab=outn}
C {devices/iopin.sym} 0 60 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} 0 -380 0 0 {name=p3 lab=vnsnk}
C {devices/iopin.sym} 0 -560 0 0 {name=p4 lab=vcmfb}
C {devices/iopin.sym} -1560 -760 0 1 {name=p5 lab=p1}
C {devices/iopin.sym} -1560 -720 0 1 {name=p6 lab=p1b}
C {devices/iopin.sym} -1560 -680 0 1 {name=p7 lab=p2}
C {devices/iopin.sym} -1560 -640 0 1 {name=p8 lab=p2b}
C {devices/iopin.sym} -1560 -600 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -1560 -560 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1460 -160 0 0 {name=Ccp W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -160 0 0 {name=Ccn W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -780 -160 0 0 {name=Crp W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -160 0 0 {name=Crn W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -330 2 1 {name=Mnsp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -330 0 0 {name=Mpsp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=Mnvp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 0 2 1 {name=Mpvp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -330 2 0 {name=Mnsn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -330 0 1 {name=Mpsn W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 1 {name=Mnvn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 2 0 {name=Mpvn W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -330 2 1 {name=Mncp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1280 -330 0 0 {name=Mpcp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 0 0 0 {name=Mnop W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1280 0 2 1 {name=Mpop W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -330 2 0 {name=Mncn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -330 0 1 {name=Mpcn W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 1 {name=Mnon W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 2 0 {name=Mpon W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1330 -330 0 0 {name=l1 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1330 -330 0 1 {name=l2 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} -1050 -330 0 0 {name=l3 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1050 -330 0 1 {name=l4 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -1170 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 -330 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -890 -330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 -330 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1330 0 0 0 {name=l9 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1330 0 0 1 {name=l10 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} -1050 0 0 0 {name=l11 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l12 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -1170 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -890 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -630 -330 0 0 {name=l17 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 630 -330 0 1 {name=l18 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -350 -330 0 0 {name=l19 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 350 -330 0 1 {name=l20 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -470 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -330 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -190 -330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 -330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -630 0 0 0 {name=l25 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 630 0 0 1 {name=l26 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -350 0 0 0 {name=l27 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 350 0 0 1 {name=l28 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -470 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -190 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -430 -240 0 0 {name=l33 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_wire.sym} 430 -240 0 1 {name=l34 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_wire.sym} -430 -80 0 0 {name=l35 sig_type=std_logic lab=refresh_bottom_p}
C {devices/lab_wire.sym} 430 -80 0 1 {name=l36 sig_type=std_logic lab=refresh_bottom_n}
