v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 0 820 0 {dash=8}
L 4 820 0 820 1250 {dash=8}
L 4 820 1250 -120 1250 {dash=8}
L 4 -120 1250 -120 0 {dash=8}
L 4 1030 0 2170 0 {dash=8}
L 4 2170 0 2170 820 {dash=8}
L 4 2170 820 1030 820 {dash=8}
L 4 1030 820 1030 0 {dash=8}
L 4 1030 960 2570 960 {dash=8}
L 4 2570 960 2570 1380 {dash=8}
L 4 2570 1380 1030 1380 {dash=8}
L 4 1030 1380 1030 960 {dash=8}
L 4 2730 0 4670 0 {dash=8}
L 4 4670 0 4670 920 {dash=8}
L 4 4670 920 2730 920 {dash=8}
L 4 2730 920 2730 0 {dash=8}
L 4 2730 1060 4670 1060 {dash=8}
L 4 4670 1060 4670 1980 {dash=8}
L 4 4670 1980 2730 1980 {dash=8}
L 4 2730 1980 2730 1060 {dash=8}
L 4 4730 0 6670 0 {dash=8}
L 4 6670 0 6670 920 {dash=8}
L 4 6670 920 4730 920 {dash=8}
L 4 4730 920 4730 0 {dash=8}
L 4 4730 1060 6670 1060 {dash=8}
L 4 6670 1060 6670 1980 {dash=8}
L 4 6670 1980 4730 1980 {dash=8}
L 4 4730 1980 4730 1060 {dash=8}
L 4 -120 1390 820 1390 {dash=8}
L 4 820 1390 820 2210 {dash=8}
L 4 820 2210 -120 2210 {dash=8}
L 4 -120 2210 -120 1390 {dash=8}
T {input stage, 10 fF on the phi1 pin} 160 352 0 0 0.18 0.18 {}
T {phi1 buffer, drives early and late
paths} 420 352 0 0 0.18 0.18 {}
T {input stage, 10 fF on the phi2 pin} 160 782 0 0 0.18 0.18 {}
T {phi2 buffered} 420 782 0 0 0.18 0.18 {}
T {input stage on the gain4 pin} 160 1212 0 0 0.18 0.18 {}
T {gain4 buffered for the nand gates} 420 1212 0 0 0.18 0.18 {}
T {input buffers} -100 15 0 0 0.3 0.3 {}
T {pre-driver of p1e} 1310 352 0 0 0.18 0.18 {}
T {p1e, two 8 um nmos gates, fast fall} 1570 352 0 0 0.18 0.18 {}
T {p1eb, two pmos gates, one stage less
than p1e} 1570 782 0 0 0.18 0.18 {}
T {early phase p1e, p1eb, one stage less on the heavier p1eb} 1050 15 0 0 0.3 0.3 {}
T {long-channel delay stage, p1 0.79 ns
after p1e at ff_hot} 1310 1312 0 0 0.18 0.18 {}
T {long-channel delay stage, p1 0.79 ns
after p1e at ff_hot} 1570 1312 0 0 0.18 0.18 {}
T {long-channel delay stage, p1 0.79 ns
after p1e at ff_hot} 1830 1312 0 0 0.18 0.18 {}
T {last delay stage, L = 0.3 um because it
drives both nand gates and their column
(late gap 1.16 ns drawn at ss_hot at 0.5)} 2090 1312 0 0 0.18 0.18 {}
T {delay of the late phase, p1 falls 0.5 ns or more after p1e} 1050 975 0 0 0.3 0.3 {}
T {top of stack} 3200 254 0 0 0.18 0.18 {}
T {bottom of stack} 3200 354 0 0 0.18 0.18 {}
T {nand tied high, matches the p1x nand} 3010 452 0 0 0.18 0.18 {}
T {drives p1b driver and p1 pre-driver} 3550 452 0 0 0.18 0.18 {}
T {pre-driver of p1} 3810 452 0 0 0.18 0.18 {}
T {p1, 0.3 pF of nmos gates and cmfb,
0.2 ns edge} 4070 452 0 0 0.18 0.18 {}
T {p1b, 0.5 pF of pmos gates and cmfb,
0.2 ns edge} 4070 882 0 0 0.18 0.18 {}
T {late phase p1, p1b, nand tied high to match the p1x path} 2750 15 0 0 0.3 0.3 {}
T {top of stack} 3200 1314 0 0 0.18 0.18 {}
T {bottom of stack} 3200 1414 0 0 0.18 0.18 {}
T {p1 and gain4} 3010 1512 0 0 0.18 0.18 {}
T {drives p1xb and p1x pre-driver} 3550 1512 0 0 0.18 0.18 {}
T {pre-driver of p1x, sized to match p1
timing} 3810 1512 0 0 0.18 0.18 {}
T {p1x, two cx sampling nmos gates,
light} 4070 1512 0 0 0.18 0.18 {}
T {p1xb, two cx sampling pmos gates,
light} 4070 1942 0 0 0.18 0.18 {}
T {p1x = p1 and gain4} 2750 1075 0 0 0.3 0.3 {}
T {top of stack} 5200 254 0 0 0.18 0.18 {}
T {bottom of stack} 5200 354 0 0 0.18 0.18 {}
T {nand tied high, matches the p2x nand} 5010 452 0 0 0.18 0.18 {}
T {drives p2b driver and p2 pre-driver} 5550 452 0 0 0.18 0.18 {}
T {pre-driver of p2} 5810 452 0 0 0.18 0.18 {}
T {p2, short nmos and cmfb, 0.15 pF} 6070 452 0 0 0.18 0.18 {}
T {p2b, short pmos and cmfb, 0.17 pF} 6070 882 0 0 0.18 0.18 {}
T {phase 2, p2, p2b, nand tied high to match the p2x path} 4750 15 0 0 0.3 0.3 {}
T {top of stack} 5200 1314 0 0 0.18 0.18 {}
T {bottom of stack} 5200 1414 0 0 0.18 0.18 {}
T {p2 and gain4} 5010 1512 0 0 0.18 0.18 {}
T {drives p2xb driver and p2x
pre-driver} 5550 1512 0 0 0.18 0.18 {}
T {pre-driver of p2x} 5810 1512 0 0 0.18 0.18 {}
T {p2x, cx short nmos, 40 fF} 6070 1512 0 0 0.18 0.18 {}
T {p2xb, cx short pmos, 80 fF} 6070 1942 0 0 0.18 0.18 {}
T {p2x = p2 and gain4} 4750 1075 0 0 0.3 0.3 {}
T {g1 is not gain4, two x1 nmos gates,
static} 160 1742 0 0 0.18 0.18 {}
T {g1b is gain4, two x1 pmos gates,
static} 160 2172 0 0 0.18 0.18 {}
T {static range phases} -100 1405 0 0 0.3 0.3 {}
T {sespa_phases} -100 -320 0 0 0.6 0.6 {}
N 220 80 220 120 {}
N 220 300 220 340 {}
N 220 180 220 210 {}
N 220 210 220 240 {}
N 160 150 180 150 {}
N 160 150 160 210 {}
N 160 210 160 270 {}
N 160 270 180 270 {}
N 220 150 290 150 {}
N 220 270 290 270 {}
N 480 80 480 120 {}
N 480 300 480 340 {}
N 480 180 480 210 {}
N 480 210 480 240 {}
N 420 150 440 150 {}
N 420 150 420 210 {}
N 420 210 420 270 {}
N 420 270 440 270 {}
N 480 150 550 150 {}
N 480 270 550 270 {}
N 0 210 160 210 {}
N 220 210 320 210 {}
N 320 210 420 210 {}
N 480 210 700 210 {}
N 220 510 220 550 {}
N 220 730 220 770 {}
N 220 610 220 640 {}
N 220 640 220 670 {}
N 160 580 180 580 {}
N 160 580 160 640 {}
N 160 640 160 700 {}
N 160 700 180 700 {}
N 220 580 290 580 {}
N 220 700 290 700 {}
N 480 510 480 550 {}
N 480 730 480 770 {}
N 480 610 480 640 {}
N 480 640 480 670 {}
N 420 580 440 580 {}
N 420 580 420 640 {}
N 420 640 420 700 {}
N 420 700 440 700 {}
N 480 580 550 580 {}
N 480 700 550 700 {}
N 0 640 160 640 {}
N 220 640 320 640 {}
N 320 640 420 640 {}
N 480 640 700 640 {}
N 220 940 220 980 {}
N 220 1160 220 1200 {}
N 220 1040 220 1070 {}
N 220 1070 220 1100 {}
N 160 1010 180 1010 {}
N 160 1010 160 1070 {}
N 160 1070 160 1130 {}
N 160 1130 180 1130 {}
N 220 1010 290 1010 {}
N 220 1130 290 1130 {}
N 480 940 480 980 {}
N 480 1160 480 1200 {}
N 480 1040 480 1070 {}
N 480 1070 480 1100 {}
N 420 1010 440 1010 {}
N 420 1010 420 1070 {}
N 420 1070 420 1130 {}
N 420 1130 440 1130 {}
N 480 1010 550 1010 {}
N 480 1130 550 1130 {}
N 0 1070 160 1070 {}
N 220 1070 320 1070 {}
N 320 1070 420 1070 {}
N 480 1070 700 1070 {}
N 1370 80 1370 120 {}
N 1370 300 1370 340 {}
N 1370 180 1370 210 {}
N 1370 210 1370 240 {}
N 1310 150 1330 150 {}
N 1310 150 1310 210 {}
N 1310 210 1310 270 {}
N 1310 270 1330 270 {}
N 1370 150 1440 150 {}
N 1370 270 1440 270 {}
N 1150 210 1310 210 {}
N 1630 80 1630 120 {}
N 1630 300 1630 340 {}
N 1630 180 1630 210 {}
N 1630 210 1630 240 {}
N 1570 150 1590 150 {}
N 1570 150 1570 210 {}
N 1570 210 1570 270 {}
N 1570 270 1590 270 {}
N 1630 150 1700 150 {}
N 1630 270 1700 270 {}
N 1370 210 1470 210 {}
N 1470 210 1570 210 {}
N 1630 210 2050 210 {}
N 1630 510 1630 550 {}
N 1630 730 1630 770 {}
N 1630 610 1630 640 {}
N 1630 640 1630 670 {}
N 1570 580 1590 580 {}
N 1570 580 1570 640 {}
N 1570 640 1570 700 {}
N 1570 700 1590 700 {}
N 1630 580 1700 580 {}
N 1630 700 1700 700 {}
N 1150 640 1570 640 {}
N 1630 640 2050 640 {}
N 1370 1040 1370 1080 {}
N 1370 1260 1370 1300 {}
N 1370 1140 1370 1170 {}
N 1370 1170 1370 1200 {}
N 1310 1110 1330 1110 {}
N 1310 1110 1310 1170 {}
N 1310 1170 1310 1230 {}
N 1310 1230 1330 1230 {}
N 1370 1110 1440 1110 {}
N 1370 1230 1440 1230 {}
N 1150 1170 1310 1170 {}
N 1630 1040 1630 1080 {}
N 1630 1260 1630 1300 {}
N 1630 1140 1630 1170 {}
N 1630 1170 1630 1200 {}
N 1570 1110 1590 1110 {}
N 1570 1110 1570 1170 {}
N 1570 1170 1570 1230 {}
N 1570 1230 1590 1230 {}
N 1630 1110 1700 1110 {}
N 1630 1230 1700 1230 {}
N 1370 1170 1470 1170 {}
N 1470 1170 1570 1170 {}
N 1890 1040 1890 1080 {}
N 1890 1260 1890 1300 {}
N 1890 1140 1890 1170 {}
N 1890 1170 1890 1200 {}
N 1830 1110 1850 1110 {}
N 1830 1110 1830 1170 {}
N 1830 1170 1830 1230 {}
N 1830 1230 1850 1230 {}
N 1890 1110 1960 1110 {}
N 1890 1230 1960 1230 {}
N 1630 1170 1730 1170 {}
N 1730 1170 1830 1170 {}
N 2150 1040 2150 1080 {}
N 2150 1260 2150 1300 {}
N 2150 1140 2150 1170 {}
N 2150 1170 2150 1200 {}
N 2090 1110 2110 1110 {}
N 2090 1110 2090 1170 {}
N 2090 1170 2090 1230 {}
N 2090 1230 2110 1230 {}
N 2150 1110 2220 1110 {}
N 2150 1230 2220 1230 {}
N 1890 1170 1990 1170 {}
N 1990 1170 2090 1170 {}
N 2150 1170 2450 1170 {}
N 3070 80 3070 120 {}
N 3070 150 3140 150 {}
N 3330 80 3330 120 {}
N 3330 150 3400 150 {}
N 3070 180 3070 210 {}
N 3070 210 3070 240 {}
N 3330 180 3330 210 {}
N 3070 210 3330 210 {}
N 3010 150 3030 150 {}
N 3010 150 3010 210 {}
N 3010 210 3010 270 {}
N 3010 270 3030 270 {}
N 3070 300 3070 320 {}
N 3070 320 3070 340 {}
N 3070 400 3070 440 {}
N 3070 270 3140 270 {}
N 3070 370 3140 370 {}
N 2990 370 3030 370 {}
N 3250 150 3290 150 {}
N 2850 210 3010 210 {}
N 3610 80 3610 120 {}
N 3610 300 3610 440 {}
N 3610 180 3610 210 {}
N 3610 210 3610 240 {}
N 3550 150 3570 150 {}
N 3550 150 3550 210 {}
N 3550 210 3550 270 {}
N 3550 270 3570 270 {}
N 3610 150 3680 150 {}
N 3610 270 3680 270 {}
N 3330 210 3440 210 {}
N 3440 210 3550 210 {}
N 3870 80 3870 120 {}
N 3870 300 3870 440 {}
N 3870 180 3870 210 {}
N 3870 210 3870 240 {}
N 3810 150 3830 150 {}
N 3810 150 3810 210 {}
N 3810 210 3810 270 {}
N 3810 270 3830 270 {}
N 3870 150 3940 150 {}
N 3870 270 3940 270 {}
N 3610 210 3710 210 {}
N 3710 210 3810 210 {}
N 4130 80 4130 120 {}
N 4130 300 4130 440 {}
N 4130 180 4130 210 {}
N 4130 210 4130 240 {}
N 4070 150 4090 150 {}
N 4070 150 4070 210 {}
N 4070 210 4070 270 {}
N 4070 270 4090 270 {}
N 4130 150 4200 150 {}
N 4130 270 4200 270 {}
N 3870 210 3970 210 {}
N 3970 210 4070 210 {}
N 4130 210 4550 210 {}
N 4130 610 4130 650 {}
N 4130 830 4130 870 {}
N 4130 710 4130 740 {}
N 4130 740 4130 770 {}
N 4070 680 4090 680 {}
N 4070 680 4070 740 {}
N 4070 740 4070 800 {}
N 4070 800 4090 800 {}
N 4130 680 4200 680 {}
N 4130 800 4200 800 {}
N 3970 740 4070 740 {}
N 4130 740 4550 740 {}
N 3070 1140 3070 1180 {}
N 3070 1210 3140 1210 {}
N 3330 1140 3330 1180 {}
N 3330 1210 3400 1210 {}
N 3070 1240 3070 1270 {}
N 3070 1270 3070 1300 {}
N 3330 1240 3330 1270 {}
N 3070 1270 3330 1270 {}
N 3010 1210 3030 1210 {}
N 3010 1210 3010 1270 {}
N 3010 1270 3010 1330 {}
N 3010 1330 3030 1330 {}
N 3070 1360 3070 1380 {}
N 3070 1380 3070 1400 {}
N 3070 1460 3070 1500 {}
N 3070 1330 3140 1330 {}
N 3070 1430 3140 1430 {}
N 2990 1430 3030 1430 {}
N 3250 1210 3290 1210 {}
N 2850 1270 3010 1270 {}
N 3610 1140 3610 1180 {}
N 3610 1360 3610 1500 {}
N 3610 1240 3610 1270 {}
N 3610 1270 3610 1300 {}
N 3550 1210 3570 1210 {}
N 3550 1210 3550 1270 {}
N 3550 1270 3550 1330 {}
N 3550 1330 3570 1330 {}
N 3610 1210 3680 1210 {}
N 3610 1330 3680 1330 {}
N 3330 1270 3440 1270 {}
N 3440 1270 3550 1270 {}
N 3870 1140 3870 1180 {}
N 3870 1360 3870 1500 {}
N 3870 1240 3870 1270 {}
N 3870 1270 3870 1300 {}
N 3810 1210 3830 1210 {}
N 3810 1210 3810 1270 {}
N 3810 1270 3810 1330 {}
N 3810 1330 3830 1330 {}
N 3870 1210 3940 1210 {}
N 3870 1330 3940 1330 {}
N 3610 1270 3710 1270 {}
N 3710 1270 3810 1270 {}
N 4130 1140 4130 1180 {}
N 4130 1360 4130 1500 {}
N 4130 1240 4130 1270 {}
N 4130 1270 4130 1300 {}
N 4070 1210 4090 1210 {}
N 4070 1210 4070 1270 {}
N 4070 1270 4070 1330 {}
N 4070 1330 4090 1330 {}
N 4130 1210 4200 1210 {}
N 4130 1330 4200 1330 {}
N 3870 1270 3970 1270 {}
N 3970 1270 4070 1270 {}
N 4130 1270 4550 1270 {}
N 4130 1670 4130 1710 {}
N 4130 1890 4130 1930 {}
N 4130 1770 4130 1800 {}
N 4130 1800 4130 1830 {}
N 4070 1740 4090 1740 {}
N 4070 1740 4070 1800 {}
N 4070 1800 4070 1860 {}
N 4070 1860 4090 1860 {}
N 4130 1740 4200 1740 {}
N 4130 1860 4200 1860 {}
N 3970 1800 4070 1800 {}
N 4130 1800 4550 1800 {}
N 5070 80 5070 120 {}
N 5070 150 5140 150 {}
N 5330 80 5330 120 {}
N 5330 150 5400 150 {}
N 5070 180 5070 210 {}
N 5070 210 5070 240 {}
N 5330 180 5330 210 {}
N 5070 210 5330 210 {}
N 5010 150 5030 150 {}
N 5010 150 5010 210 {}
N 5010 210 5010 270 {}
N 5010 270 5030 270 {}
N 5070 300 5070 320 {}
N 5070 320 5070 340 {}
N 5070 400 5070 440 {}
N 5070 270 5140 270 {}
N 5070 370 5140 370 {}
N 4990 370 5030 370 {}
N 5250 150 5290 150 {}
N 4850 210 5010 210 {}
N 5610 80 5610 120 {}
N 5610 300 5610 440 {}
N 5610 180 5610 210 {}
N 5610 210 5610 240 {}
N 5550 150 5570 150 {}
N 5550 150 5550 210 {}
N 5550 210 5550 270 {}
N 5550 270 5570 270 {}
N 5610 150 5680 150 {}
N 5610 270 5680 270 {}
N 5330 210 5440 210 {}
N 5440 210 5550 210 {}
N 5870 80 5870 120 {}
N 5870 300 5870 440 {}
N 5870 180 5870 210 {}
N 5870 210 5870 240 {}
N 5810 150 5830 150 {}
N 5810 150 5810 210 {}
N 5810 210 5810 270 {}
N 5810 270 5830 270 {}
N 5870 150 5940 150 {}
N 5870 270 5940 270 {}
N 5610 210 5710 210 {}
N 5710 210 5810 210 {}
N 6130 80 6130 120 {}
N 6130 300 6130 440 {}
N 6130 180 6130 210 {}
N 6130 210 6130 240 {}
N 6070 150 6090 150 {}
N 6070 150 6070 210 {}
N 6070 210 6070 270 {}
N 6070 270 6090 270 {}
N 6130 150 6200 150 {}
N 6130 270 6200 270 {}
N 5870 210 5970 210 {}
N 5970 210 6070 210 {}
N 6130 210 6550 210 {}
N 6130 610 6130 650 {}
N 6130 830 6130 870 {}
N 6130 710 6130 740 {}
N 6130 740 6130 770 {}
N 6070 680 6090 680 {}
N 6070 680 6070 740 {}
N 6070 740 6070 800 {}
N 6070 800 6090 800 {}
N 6130 680 6200 680 {}
N 6130 800 6200 800 {}
N 5970 740 6070 740 {}
N 6130 740 6550 740 {}
N 5070 1140 5070 1180 {}
N 5070 1210 5140 1210 {}
N 5330 1140 5330 1180 {}
N 5330 1210 5400 1210 {}
N 5070 1240 5070 1270 {}
N 5070 1270 5070 1300 {}
N 5330 1240 5330 1270 {}
N 5070 1270 5330 1270 {}
N 5010 1210 5030 1210 {}
N 5010 1210 5010 1270 {}
N 5010 1270 5010 1330 {}
N 5010 1330 5030 1330 {}
N 5070 1360 5070 1380 {}
N 5070 1380 5070 1400 {}
N 5070 1460 5070 1500 {}
N 5070 1330 5140 1330 {}
N 5070 1430 5140 1430 {}
N 4990 1430 5030 1430 {}
N 5250 1210 5290 1210 {}
N 4850 1270 5010 1270 {}
N 5610 1140 5610 1180 {}
N 5610 1360 5610 1500 {}
N 5610 1240 5610 1270 {}
N 5610 1270 5610 1300 {}
N 5550 1210 5570 1210 {}
N 5550 1210 5550 1270 {}
N 5550 1270 5550 1330 {}
N 5550 1330 5570 1330 {}
N 5610 1210 5680 1210 {}
N 5610 1330 5680 1330 {}
N 5330 1270 5440 1270 {}
N 5440 1270 5550 1270 {}
N 5870 1140 5870 1180 {}
N 5870 1360 5870 1500 {}
N 5870 1240 5870 1270 {}
N 5870 1270 5870 1300 {}
N 5810 1210 5830 1210 {}
N 5810 1210 5810 1270 {}
N 5810 1270 5810 1330 {}
N 5810 1330 5830 1330 {}
N 5870 1210 5940 1210 {}
N 5870 1330 5940 1330 {}
N 5610 1270 5710 1270 {}
N 5710 1270 5810 1270 {}
N 6130 1140 6130 1180 {}
N 6130 1360 6130 1500 {}
N 6130 1240 6130 1270 {}
N 6130 1270 6130 1300 {}
N 6070 1210 6090 1210 {}
N 6070 1210 6070 1270 {}
N 6070 1270 6070 1330 {}
N 6070 1330 6090 1330 {}
N 6130 1210 6200 1210 {}
N 6130 1330 6200 1330 {}
N 5870 1270 5970 1270 {}
N 5970 1270 6070 1270 {}
N 6130 1270 6550 1270 {}
N 6130 1670 6130 1710 {}
N 6130 1890 6130 1930 {}
N 6130 1770 6130 1800 {}
N 6130 1800 6130 1830 {}
N 6070 1740 6090 1740 {}
N 6070 1740 6070 1800 {}
N 6070 1800 6070 1860 {}
N 6070 1860 6090 1860 {}
N 6130 1740 6200 1740 {}
N 6130 1860 6200 1860 {}
N 5970 1800 6070 1800 {}
N 6130 1800 6550 1800 {}
N 220 1470 220 1510 {}
N 220 1690 220 1730 {}
N 220 1570 220 1600 {}
N 220 1600 220 1630 {}
N 160 1540 180 1540 {}
N 160 1540 160 1600 {}
N 160 1600 160 1660 {}
N 160 1660 180 1660 {}
N 220 1540 290 1540 {}
N 220 1660 290 1660 {}
N 0 1600 160 1600 {}
N 220 1600 700 1600 {}
N 220 1900 220 1940 {}
N 220 2120 220 2160 {}
N 220 2000 220 2030 {}
N 220 2030 220 2060 {}
N 160 1970 180 1970 {}
N 160 1970 160 2030 {}
N 160 2030 160 2090 {}
N 160 2090 180 2090 {}
N 220 1970 290 1970 {}
N 220 2090 290 2090 {}
N 0 2030 160 2030 {}
N 220 2030 700 2030 {}
N 0 80 220 80 {}
N 220 80 480 80 {}
N 0 340 220 340 {}
N 220 340 480 340 {}
N 0 510 220 510 {}
N 220 510 480 510 {}
N 0 770 220 770 {}
N 220 770 480 770 {}
N 0 940 220 940 {}
N 220 940 480 940 {}
N 0 1200 220 1200 {}
N 220 1200 480 1200 {}
N 1150 80 1370 80 {}
N 1370 80 1630 80 {}
N 1150 340 1370 340 {}
N 1370 340 1630 340 {}
N 1150 510 1630 510 {}
N 1150 770 1630 770 {}
N 1150 1040 1370 1040 {}
N 1370 1040 1630 1040 {}
N 1630 1040 1890 1040 {}
N 1890 1040 2150 1040 {}
N 1150 1300 1370 1300 {}
N 1370 1300 1630 1300 {}
N 1630 1300 1890 1300 {}
N 1890 1300 2150 1300 {}
N 2850 80 3070 80 {}
N 3070 80 3330 80 {}
N 3330 80 3610 80 {}
N 3610 80 3870 80 {}
N 3870 80 4130 80 {}
N 2850 440 3070 440 {}
N 3070 440 3610 440 {}
N 3610 440 3870 440 {}
N 3870 440 4130 440 {}
N 2850 610 4130 610 {}
N 2850 870 4130 870 {}
N 2850 1140 3070 1140 {}
N 3070 1140 3330 1140 {}
N 3330 1140 3610 1140 {}
N 3610 1140 3870 1140 {}
N 3870 1140 4130 1140 {}
N 2850 1500 3070 1500 {}
N 3070 1500 3610 1500 {}
N 3610 1500 3870 1500 {}
N 3870 1500 4130 1500 {}
N 2850 1670 4130 1670 {}
N 2850 1930 4130 1930 {}
N 4850 80 5070 80 {}
N 5070 80 5330 80 {}
N 5330 80 5610 80 {}
N 5610 80 5870 80 {}
N 5870 80 6130 80 {}
N 4850 440 5070 440 {}
N 5070 440 5610 440 {}
N 5610 440 5870 440 {}
N 5870 440 6130 440 {}
N 4850 610 6130 610 {}
N 4850 870 6130 870 {}
N 4850 1140 5070 1140 {}
N 5070 1140 5330 1140 {}
N 5330 1140 5610 1140 {}
N 5610 1140 5870 1140 {}
N 5870 1140 6130 1140 {}
N 4850 1500 5070 1500 {}
N 5070 1500 5610 1500 {}
N 5610 1500 5870 1500 {}
N 5870 1500 6130 1500 {}
N 4850 1670 6130 1670 {}
N 4850 1930 6130 1930 {}
N 0 1470 220 1470 {}
N 0 1730 220 1730 {}
N 0 1900 220 1900 {}
N 0 2160 220 2160 {}
C {devices/iopin.sym} 0 210 0 1 {name=p1 lab=phi1}
C {devices/iopin.sym} 0 640 0 1 {name=p2 lab=phi2}
C {devices/iopin.sym} 0 1070 0 1 {name=p3 lab=gain4}
C {devices/iopin.sym} 2050 210 0 0 {name=p4 lab=p1e}
C {devices/iopin.sym} 2050 640 0 0 {name=p5 lab=p1eb}
C {devices/iopin.sym} 4550 210 0 0 {name=p6 lab=p1}
C {devices/iopin.sym} 4550 740 0 0 {name=p7 lab=p1b}
C {devices/iopin.sym} 6550 210 0 0 {name=p8 lab=p2}
C {devices/iopin.sym} 6550 740 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} 4550 1270 0 0 {name=p10 lab=p1x}
C {devices/iopin.sym} 4550 1800 0 0 {name=p11 lab=p1xb}
C {devices/iopin.sym} 6550 1270 0 0 {name=p12 lab=p2x}
C {devices/iopin.sym} 6550 1800 0 0 {name=p13 lab=p2xb}
C {devices/iopin.sym} 700 1600 0 0 {name=p14 lab=g1}
C {devices/iopin.sym} 700 2030 0 0 {name=p15 lab=g1b}
C {devices/iopin.sym} 0 -80 0 1 {name=p16 lab=vdd}
C {devices/iopin.sym} 0 -40 0 1 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 270 0 0 {name=MNi1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MPi1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 270 0 0 {name=MNi2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 150 0 0 {name=MPi2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNi3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=MPi3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=MNi4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 580 0 0 {name=MPi4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1130 0 0 {name=MNi5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1010 0 0 {name=MPi5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 1130 0 0 {name=MNi6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 1010 0 0 {name=MPi6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 270 0 0 {name=MNe1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1350 150 0 0 {name=MPe1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 270 0 0 {name=MNe2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1610 150 0 0 {name=MPe2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 700 0 0 {name=MNe3 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1610 580 0 0 {name=MPe3 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1230 0 0 {name=MNd1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1110 0 0 {name=MPd1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 1230 0 0 {name=MNd2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1610 1110 0 0 {name=MPd2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1870 1230 0 0 {name=MNd3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1870 1110 0 0 {name=MPd3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2130 1230 0 0 {name=MNd4 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2130 1110 0 0 {name=MPd4 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 270 0 0 {name=MNn1a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 370 0 0 {name=MNn1b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 150 0 0 {name=MPn1a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3310 150 0 0 {name=MPn1b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3590 270 0 0 {name=MNm1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3590 150 0 0 {name=MPm1 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4110 800 0 0 {name=MNo1 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4110 680 0 0 {name=MPo1 W=36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3850 270 0 0 {name=MNo2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3850 150 0 0 {name=MPo2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4110 270 0 0 {name=MNo3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4110 150 0 0 {name=MPo3 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 1330 0 0 {name=MNn2a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 1430 0 0 {name=MNn2b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 1210 0 0 {name=MPn2a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3310 1210 0 0 {name=MPn2b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3590 1330 0 0 {name=MNm2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3590 1210 0 0 {name=MPm2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4110 1860 0 0 {name=MNo4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4110 1740 0 0 {name=MPo4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3850 1330 0 0 {name=MNo5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3850 1210 0 0 {name=MPo5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4110 1330 0 0 {name=MNo6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4110 1210 0 0 {name=MPo6 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5050 270 0 0 {name=MNn3a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5050 370 0 0 {name=MNn3b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5050 150 0 0 {name=MPn3a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5310 150 0 0 {name=MPn3b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5590 270 0 0 {name=MNm3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5590 150 0 0 {name=MPm3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6110 800 0 0 {name=MNo7 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6110 680 0 0 {name=MPo7 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5850 270 0 0 {name=MNo8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5850 150 0 0 {name=MPo8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6110 270 0 0 {name=MNo9 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6110 150 0 0 {name=MPo9 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5050 1330 0 0 {name=MNn4a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5050 1430 0 0 {name=MNn4b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5050 1210 0 0 {name=MPn4a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5310 1210 0 0 {name=MPn4b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5590 1330 0 0 {name=MNm4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5590 1210 0 0 {name=MPm4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6110 1860 0 0 {name=MNo10 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6110 1740 0 0 {name=MPo10 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5850 1330 0 0 {name=MNo11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5850 1210 0 0 {name=MPo11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6110 1330 0 0 {name=MNo12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6110 1210 0 0 {name=MPo12 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MNo13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=MPo13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2090 0 0 {name=MNo14 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1970 0 0 {name=MPo14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 340 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 150 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 290 270 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 150 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 320 210 0 0 {name=l7 lab=a1}
C {devices/lab_pin.sym} 700 210 0 1 {name=l8 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 0 510 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 770 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 580 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 290 700 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 580 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 700 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 320 640 0 0 {name=l15 lab=b1}
C {devices/lab_pin.sym} 700 640 0 1 {name=l16 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 0 940 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 1010 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 290 1130 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 1010 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 1130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 320 1070 0 0 {name=l23 lab=ga}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l24 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 1150 80 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 340 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 210 0 0 {name=l29 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1470 210 0 0 {name=l32 lab=e1}
C {devices/lab_pin.sym} 1150 510 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 770 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 700 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 640 0 0 {name=l37 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1150 1040 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 1300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1110 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 1230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 1170 0 0 {name=l42 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1700 1110 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1470 1170 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} 1960 1110 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 1230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1730 1170 0 0 {name=l48 lab=d2}
C {devices/lab_pin.sym} 2220 1110 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1990 1170 0 0 {name=l51 lab=d3}
C {devices/lab_pin.sym} 2450 1170 0 1 {name=l52 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2850 80 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2850 440 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 150 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3400 150 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3070 320 0 1 {name=l57 lab=n1_x}
C {devices/lab_pin.sym} 3140 270 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2990 370 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3250 150 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2850 210 0 0 {name=l62 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 3680 150 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 270 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3440 210 0 0 {name=l65 lab=n1o}
C {devices/lab_pin.sym} 3940 150 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3940 270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3710 210 0 0 {name=l68 lab=m1}
C {devices/lab_pin.sym} 4200 150 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4200 270 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3970 210 0 0 {name=l71 lab=m1b}
C {devices/lab_pin.sym} 2850 610 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2850 870 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4200 680 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4200 800 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3970 740 0 0 {name=l76 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2850 1140 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2850 1500 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 1210 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3400 1210 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3070 1380 0 1 {name=l81 lab=n2_x}
C {devices/lab_pin.sym} 3140 1330 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 1430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2990 1430 0 0 {name=l84 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 3250 1210 0 0 {name=l85 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 2850 1270 0 0 {name=l86 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 3680 1210 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 1330 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3440 1270 0 0 {name=l89 lab=n2o}
C {devices/lab_pin.sym} 3940 1210 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3940 1330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3710 1270 0 0 {name=l92 lab=m2}
C {devices/lab_pin.sym} 4200 1210 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4200 1330 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3970 1270 0 0 {name=l95 lab=m2b}
C {devices/lab_pin.sym} 2850 1670 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2850 1930 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4200 1740 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4200 1860 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3970 1800 0 0 {name=l100 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 4850 80 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4850 440 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5140 150 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5400 150 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 5070 320 0 1 {name=l105 lab=n3_x}
C {devices/lab_pin.sym} 5140 270 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5140 370 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4990 370 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5250 150 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4850 210 0 0 {name=l110 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 5680 150 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 270 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5440 210 0 0 {name=l113 lab=n3o}
C {devices/lab_pin.sym} 5940 150 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5940 270 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5710 210 0 0 {name=l116 lab=m3}
C {devices/lab_pin.sym} 6200 150 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6200 270 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5970 210 0 0 {name=l119 lab=m3b}
C {devices/lab_pin.sym} 4850 610 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4850 870 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6200 680 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6200 800 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5970 740 0 0 {name=l124 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 4850 1140 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4850 1500 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5140 1210 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5400 1210 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 5070 1380 0 1 {name=l129 lab=n4_x}
C {devices/lab_pin.sym} 5140 1330 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5140 1430 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4990 1430 0 0 {name=l132 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 5250 1210 0 0 {name=l133 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 4850 1270 0 0 {name=l134 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 5680 1210 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 1330 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5440 1270 0 0 {name=l137 lab=n4o}
C {devices/lab_pin.sym} 5940 1210 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5940 1330 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5710 1270 0 0 {name=l140 lab=m4}
C {devices/lab_pin.sym} 6200 1210 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6200 1330 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5970 1270 0 0 {name=l143 lab=m4b}
C {devices/lab_pin.sym} 4850 1670 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4850 1930 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6200 1740 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6200 1860 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5970 1800 0 0 {name=l148 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 1540 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 290 1660 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1600 0 0 {name=l153 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 2160 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 1970 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 290 2090 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l158 sig_type=std_logic lab=ga}
