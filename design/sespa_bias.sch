v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide lvt over MI1, holds it
in saturation without
another level} 50 402 0 1 0.2 0.2 {}
T {20 uA, tail unit} 50 542 0 1 0.2 0.2 {}
T {trimmed at the corners and
the crossings for 50 mV on the
sources and the pmos cascodes} 710 82 0 0 0.2 0.2 {}
T {MI2 at half width} 710 402 0 0 0.2 0.2 {}
T {10 uA into the
vcasp diode} 710 542 0 0 0.2 0.2 {}
T {20 uA, source unit,
a 30th of MSP} 1070 82 0 0 0.2 0.2 {}
T {pmos cascode density,
so pa sits at the
fold level} 1070 222 0 0 0.2 0.2 {}
T {matches MI2} 1070 402 0 0 0.2 0.2 {}
T {20 uA into the
source reference} 1070 542 0 0 0.2 0.2 {}
T {half a source unit} 1430 82 0 0 0.2 0.2 {}
T {half the cascode density,
more vsd for MP10} 1430 222 0 0 0.2 0.2 {}
T {30 times the pair density,
sets the tail vds} 1430 542 0 0 0.2 0.2 {}
T {six source units, matched
to the sources for the
output common mode} 1790 82 0 0 0.2 0.2 {}
T {half the cascode density,
more vsd for MP4} 1790 222 0 0 0.2 0.2 {}
T {input pair density,
so ta sits at the
tail level} 1790 402 0 0 0.2 0.2 {}
T {120 uA, six tail units} 1790 542 0 0 0.2 0.2 {}
T {half a source unit} 2150 82 0 0 0.2 0.2 {}
T {half the cascode density,
more vsd for MP8} 2150 222 0 0 0.2 0.2 {}
T {standard vt, near square,
so vcasn follows the sink
vdsat over the corners} 2150 542 0 0 0.2 0.2 {}
T {six source units, matched
to the sources for the
output common mode} 2510 82 0 0 0.2 0.2 {}
T {half the cascode density,
more vsd for MP6} 2510 222 0 0 0.2 0.2 {}
T {nmos cascode density,
so ka sits at the
sink level} 2510 402 0 0 0.2 0.2 {}
T {120 uA, six sink units} 2510 542 0 0 0.2 0.2 {}
T {sespa_bias} 0 -300 0 0 0.6 0.6 {}
T {input, self-cascoded so it starts
on the pin current alone} 140 -110 0 0 0.25 0.25 {}
T {pmos cascode gate level} 500 -110 0 0 0.25 0.25 {}
T {source reference, drain
at the fold-node level} 860 -110 0 0 0.25 0.25 {}
T {summing-node reset level} 1220 -110 0 0 0.25 0.25 {}
T {tail reference, drain
at the tail level} 1580 -110 0 0 0.25 0.25 {}
T {nmos cascode gate level} 1940 -110 0 0 0.25 0.25 {}
T {sink reference, drain
at the sink-node level} 2300 -110 0 0 0.25 0.25 {}
N 0 0 580 0 {}
N 580 0 940 0 {}
N 940 0 1300 0 {}
N 1300 0 1660 0 {}
N 1660 0 2020 0 {}
N 2020 0 2380 0 {}
N 0 660 180 660 {}
N 180 660 580 660 {}
N 580 660 940 660 {}
N 940 660 1300 660 {}
N 1300 660 1660 660 {}
N 1660 660 2020 660 {}
N 2020 660 2380 660 {}
N 110 420 180 420 {}
N 110 560 180 560 {}
N 180 450 180 475 {}
N 180 475 180 530 {}
N 180 590 180 660 {}
N 0 330 180 330 {}
N 180 330 220 330 {}
N 220 330 220 420 {}
N 220 420 220 500 {}
N 220 500 220 560 {}
N 180 330 180 390 {}
N 220 500 540 500 {}
N 540 500 900 500 {}
N 580 100 650 100 {}
N 580 420 650 420 {}
N 580 560 650 560 {}
N 580 0 580 70 {}
N 580 130 580 180 {}
N 580 180 580 330 {}
N 580 330 580 390 {}
N 510 100 540 100 {}
N 510 100 510 180 {}
N 510 180 580 180 {}
N 580 450 580 475 {}
N 580 475 580 530 {}
N 580 590 580 660 {}
N 540 420 540 500 {}
N 540 500 540 560 {}
N 940 100 1010 100 {}
N 940 240 1010 240 {}
N 940 0 940 70 {}
N 940 130 940 150 {}
N 940 150 940 210 {}
N 870 100 900 100 {}
N 870 40 870 100 {}
N 880 240 900 240 {}
N 880 180 880 240 {}
N 940 420 1010 420 {}
N 940 560 1010 560 {}
N 940 270 940 330 {}
N 940 330 940 390 {}
N 940 450 940 475 {}
N 940 475 940 530 {}
N 940 590 940 660 {}
N 900 420 900 500 {}
N 900 500 900 560 {}
N 870 330 940 330 {}
N 870 100 870 330 {}
N 870 40 1230 40 {}
N 1230 40 1590 40 {}
N 1590 40 1950 40 {}
N 1950 40 2310 40 {}
N 2310 40 2340 40 {}
N 580 180 880 180 {}
N 880 180 1240 180 {}
N 1240 180 1600 180 {}
N 1600 180 1960 180 {}
N 1960 180 2320 180 {}
N 2320 180 2340 180 {}
N 1300 100 1370 100 {}
N 1300 240 1370 240 {}
N 1300 0 1300 70 {}
N 1300 130 1300 150 {}
N 1300 150 1300 210 {}
N 1230 100 1260 100 {}
N 1230 40 1230 100 {}
N 1240 240 1260 240 {}
N 1240 180 1240 240 {}
N 1300 560 1370 560 {}
N 1300 270 1300 330 {}
N 1300 330 1300 420 {}
N 1300 420 1300 490 {}
N 1300 490 1300 530 {}
N 1230 560 1260 560 {}
N 1230 490 1230 560 {}
N 1230 490 1300 490 {}
N 1300 590 1300 660 {}
N 1300 330 1370 330 {}
N 1660 100 1730 100 {}
N 1660 240 1730 240 {}
N 1660 0 1660 70 {}
N 1660 130 1660 150 {}
N 1660 150 1660 210 {}
N 1590 100 1620 100 {}
N 1590 40 1590 100 {}
N 1600 240 1620 240 {}
N 1600 180 1600 240 {}
N 1660 420 1730 420 {}
N 1660 560 1730 560 {}
N 1660 270 1660 330 {}
N 1660 330 1660 390 {}
N 1660 450 1660 475 {}
N 1660 475 1660 530 {}
N 1660 590 1660 660 {}
N 1300 420 1620 420 {}
N 1590 330 1660 330 {}
N 1590 330 1590 560 {}
N 1590 560 1620 560 {}
N 1660 330 1730 330 {}
N 2020 100 2090 100 {}
N 2020 240 2090 240 {}
N 2020 0 2020 70 {}
N 2020 130 2020 150 {}
N 2020 150 2020 210 {}
N 1950 100 1980 100 {}
N 1950 40 1950 100 {}
N 1960 240 1980 240 {}
N 1960 180 1960 240 {}
N 2020 560 2090 560 {}
N 2020 270 2020 330 {}
N 2020 330 2020 420 {}
N 2020 420 2020 490 {}
N 2020 490 2020 530 {}
N 1950 560 1980 560 {}
N 1950 490 1950 560 {}
N 1950 490 2020 490 {}
N 2020 590 2020 660 {}
N 2020 330 2090 330 {}
N 2380 100 2450 100 {}
N 2380 240 2450 240 {}
N 2380 0 2380 70 {}
N 2380 130 2380 150 {}
N 2380 150 2380 210 {}
N 2310 100 2340 100 {}
N 2310 40 2310 100 {}
N 2320 240 2340 240 {}
N 2320 180 2320 240 {}
N 2380 420 2450 420 {}
N 2380 560 2450 560 {}
N 2380 270 2380 330 {}
N 2380 330 2380 390 {}
N 2380 450 2380 475 {}
N 2380 475 2380 530 {}
N 2380 590 2380 660 {}
N 2020 420 2340 420 {}
N 2310 330 2380 330 {}
N 2310 330 2310 560 {}
N 2310 560 2340 560 {}
N 2380 330 2450 330 {}
N 2340 40 2760 40 {}
N 2340 180 2760 180 {}
C {devices/iopin.sym} 0 330 0 1 {name=p1 lab=ibias}
C {devices/iopin.sym} 1730 330 0 0 {name=p2 lab=vtail}
C {devices/iopin.sym} 1370 330 0 0 {name=p3 lab=vcmi}
C {devices/iopin.sym} 2760 40 0 0 {name=p4 lab=vpsrc}
C {devices/iopin.sym} 2450 330 0 0 {name=p5 lab=vnsnk}
C {devices/iopin.sym} 2090 330 0 0 {name=p6 lab=vcasn}
C {devices/iopin.sym} 2760 180 0 0 {name=p7 lab=vcasp}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 660 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 1 {name=MI1 W=3.2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 1 {name=MI2 W=51.2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 560 0 0 {name=MN1 W=3.2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 420 0 0 {name=MN2 W=51.2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 560 0 0 {name=MN3 W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 420 0 0 {name=MN4 W=25.6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 100 0 0 {name=MP1 W=1.16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 100 0 0 {name=MP2 W=25.0 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 240 0 0 {name=MP3 W=28.2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 100 0 0 {name=MP4 W=150 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 240 0 0 {name=MP5 W=338.4 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 100 0 0 {name=MP6 W=150 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 240 0 0 {name=MP7 W=338.4 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MP8 W=12.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 240 0 0 {name=MP9 W=28.2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=MP10 W=12.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 240 0 0 {name=MP11 W=28.2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MK1 W=4 L=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 560 0 0 {name=MK2 W=74.79 L=3 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 420 0 0 {name=MK3 W=105.6 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 560 0 0 {name=MC1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 560 0 0 {name=MT1 W=19.2 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 420 0 0 {name=MT2 W=76.8 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 110 420 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 110 560 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 180 475 0 0 {name=l3 lab=im}
C {devices/lab_pin.sym} 650 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 650 420 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 560 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 580 330 0 1 {name=l7 lab=vcasp}
C {devices/lab_wire.sym} 580 475 0 1 {name=l8 lab=nb}
C {devices/lab_pin.sym} 1010 100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1010 240 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 940 150 0 1 {name=l11 lab=pa}
C {devices/lab_pin.sym} 1010 420 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1010 560 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 940 475 0 1 {name=l14 lab=na}
C {devices/lab_wire.sym} 940 330 0 1 {name=l15 lab=vpsrc}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 240 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1300 150 0 1 {name=l18 lab=pe}
C {devices/lab_pin.sym} 1370 560 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1730 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 240 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1660 150 0 1 {name=l22 lab=pb}
C {devices/lab_pin.sym} 1730 420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1730 560 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1660 475 0 1 {name=l25 lab=ta}
C {devices/lab_pin.sym} 2090 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2090 240 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2020 150 0 1 {name=l28 lab=pd}
C {devices/lab_pin.sym} 2090 560 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2450 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2450 240 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2380 150 0 1 {name=l32 lab=pc}
C {devices/lab_pin.sym} 2450 420 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2450 560 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2380 475 0 1 {name=l35 lab=ka}
