.subckt sespa_phases phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss
* input buffers
MNi1 a1 phi1 vss vss nfet_01v8 W=1 L=0.15 nf=1 $ input stage, 10 ff on the phi1 pin
MPi1 a1 phi1 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ input stage, 10 ff on the phi1 pin
MNi2 a2 a1 vss vss nfet_01v8 W=2 L=0.15 nf=1 $ phi1 buffer, drives early and late paths
MPi2 a2 a1 vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ phi1 buffer, drives early and late paths
MNi3 b1 phi2 vss vss nfet_01v8 W=1 L=0.15 nf=1 $ input stage, 10 ff on the phi2 pin
MPi3 b1 phi2 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ input stage, 10 ff on the phi2 pin
MNi4 b2 b1 vss vss nfet_01v8 W=2 L=0.15 nf=1 $ phi2 buffered
MPi4 b2 b1 vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ phi2 buffered
MNi5 ga gain4 vss vss nfet_01v8 W=1 L=0.15 nf=1 $ input stage on the gain4 pin
MPi5 ga gain4 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ input stage on the gain4 pin
MNi6 g4i ga vss vss nfet_01v8 W=2 L=0.15 nf=1 $ gain4 buffered for the nand gates
MPi6 g4i ga vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ gain4 buffered for the nand gates
* early phase p1e, p1eb: one stage less on the heavier p1eb
MNe1 e1 a2 vss vss nfet_01v8 W=2 L=0.15 nf=1 $ pre-driver of p1e
MPe1 e1 a2 vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ pre-driver of p1e
MNe2 p1e e1 vss vss nfet_01v8 W=3 L=0.15 nf=1 $ p1e, two 8 um nmos gates, fast fall
MPe2 p1e e1 vdd vdd pfet_01v8 W=6 L=0.15 nf=1 $ p1e, two 8 um nmos gates, fast fall
MNe3 p1eb a2 vss vss nfet_01v8 W=6 L=0.15 nf=1 $ p1eb, two pmos gates, one stage less than p1e
MPe3 p1eb a2 vdd vdd pfet_01v8 W=12 L=0.15 nf=1 $ p1eb, two pmos gates, one stage less than p1e
* delay of the late phase: p1 falls 0.5 ns or more after p1e
MNd1 d1 a2 vss vss nfet_01v8 W=0.42 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
MPd1 d1 a2 vdd vdd pfet_01v8 W=0.84 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
MNd2 d2 d1 vss vss nfet_01v8 W=0.42 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
MPd2 d2 d1 vdd vdd pfet_01v8 W=0.84 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
MNd3 d3 d2 vss vss nfet_01v8 W=0.42 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
MPd3 d3 d2 vdd vdd pfet_01v8 W=0.84 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
MNd4 d4 d3 vss vss nfet_01v8 W=0.42 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
MPd4 d4 d3 vdd vdd pfet_01v8 W=0.84 L=0.5 nf=1 $ long-channel delay stage, p1 0.78 ns after p1e at ff_hot
* late phase p1, p1b: nand tied high to match the p1x path
MNn1a n1o d4 n1_x vss nfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p1x nand, top of stack
MNn1b n1_x vdd vss vss nfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p1x nand, bottom of stack
MPn1a n1o d4 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p1x nand
MPn1b n1o vdd vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p1x nand
MNm1 m1 n1o vss vss nfet_01v8 W=4 L=0.15 nf=1 $ drives p1b driver and p1 pre-driver
MPm1 m1 n1o vdd vdd pfet_01v8 W=8 L=0.15 nf=1 $ drives p1b driver and p1 pre-driver
MNo1 p1b m1 vss vss nfet_01v8 W=16 L=0.15 nf=1 $ p1b, 0.5 pf of pmos gates and cmfb, 0.2 ns edge
MPo1 p1b m1 vdd vdd pfet_01v8 W=36 L=0.15 nf=1 $ p1b, 0.5 pf of pmos gates and cmfb, 0.2 ns edge
MNo2 m1b m1 vss vss nfet_01v8 W=3 L=0.15 nf=1 $ pre-driver of p1
MPo2 m1b m1 vdd vdd pfet_01v8 W=6 L=0.15 nf=1 $ pre-driver of p1
MNo3 p1 m1b vss vss nfet_01v8 W=8 L=0.15 nf=1 $ p1, 0.3 pf of nmos gates and cmfb, 0.2 ns edge
MPo3 p1 m1b vdd vdd pfet_01v8 W=16 L=0.15 nf=1 $ p1, 0.3 pf of nmos gates and cmfb, 0.2 ns edge
* p1x = p1 and gain4
MNn2a n2o d4 n2_x vss nfet_01v8 W=2 L=0.15 nf=1 $ p1 and gain4, top of stack
MNn2b n2_x g4i vss vss nfet_01v8 W=2 L=0.15 nf=1 $ p1 and gain4, bottom of stack
MPn2a n2o d4 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ p1 and gain4
MPn2b n2o g4i vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ p1 and gain4
MNm2 m2 n2o vss vss nfet_01v8 W=0.42 L=0.15 nf=1 $ drives p1xb and p1x pre-driver
MPm2 m2 n2o vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 $ drives p1xb and p1x pre-driver
MNo4 p1xb m2 vss vss nfet_01v8 W=1.5 L=0.15 nf=1 $ p1xb, two cx sampling pmos gates, light
MPo4 p1xb m2 vdd vdd pfet_01v8 W=3 L=0.15 nf=1 $ p1xb, two cx sampling pmos gates, light
MNo5 m2b m2 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 $ pre-driver of p1x, sized to match p1 timing
MPo5 m2b m2 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 $ pre-driver of p1x, sized to match p1 timing
MNo6 p1x m2b vss vss nfet_01v8 W=0.84 L=0.15 nf=1 $ p1x, two cx sampling nmos gates, light
MPo6 p1x m2b vdd vdd pfet_01v8 W=1.68 L=0.15 nf=1 $ p1x, two cx sampling nmos gates, light
* phase 2, p2, p2b: nand tied high to match the p2x path
MNn3a n3o b2 n3_x vss nfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p2x nand, top of stack
MNn3b n3_x vdd vss vss nfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p2x nand, bottom of stack
MPn3a n3o b2 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p2x nand
MPn3b n3o vdd vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ nand tied high, matches the p2x nand
MNm3 m3 n3o vss vss nfet_01v8 W=2 L=0.15 nf=1 $ drives p2b driver and p2 pre-driver
MPm3 m3 n3o vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ drives p2b driver and p2 pre-driver
MNo7 p2b m3 vss vss nfet_01v8 W=6 L=0.15 nf=1 $ p2b, short pmos and cmfb, 0.17 pf
MPo7 p2b m3 vdd vdd pfet_01v8 W=12 L=0.15 nf=1 $ p2b, short pmos and cmfb, 0.17 pf
MNo8 m3b m3 vss vss nfet_01v8 W=1 L=0.15 nf=1 $ pre-driver of p2
MPo8 m3b m3 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ pre-driver of p2
MNo9 p2 m3b vss vss nfet_01v8 W=3 L=0.15 nf=1 $ p2, short nmos and cmfb, 0.15 pf
MPo9 p2 m3b vdd vdd pfet_01v8 W=6 L=0.15 nf=1 $ p2, short nmos and cmfb, 0.15 pf
* p2x = p2 and gain4
MNn4a n4o b2 n4_x vss nfet_01v8 W=2 L=0.15 nf=1 $ p2 and gain4, top of stack
MNn4b n4_x g4i vss vss nfet_01v8 W=2 L=0.15 nf=1 $ p2 and gain4, bottom of stack
MPn4a n4o b2 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ p2 and gain4
MPn4b n4o g4i vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ p2 and gain4
MNm4 m4 n4o vss vss nfet_01v8 W=2 L=0.15 nf=1 $ drives p2xb driver and p2x pre-driver
MPm4 m4 n4o vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ drives p2xb driver and p2x pre-driver
MNo10 p2xb m4 vss vss nfet_01v8 W=5 L=0.15 nf=1 $ p2xb, cx short pmos, 80 ff
MPo10 p2xb m4 vdd vdd pfet_01v8 W=10 L=0.15 nf=1 $ p2xb, cx short pmos, 80 ff
MNo11 m4b m4 vss vss nfet_01v8 W=1 L=0.15 nf=1 $ pre-driver of p2x
MPo11 m4b m4 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ pre-driver of p2x
MNo12 p2x m4b vss vss nfet_01v8 W=2 L=0.15 nf=1 $ p2x, cx short nmos, 40 ff
MPo12 p2x m4b vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ p2x, cx short nmos, 40 ff
* static range phases
MNo13 g1 g4i vss vss nfet_01v8 W=1 L=0.15 nf=1 $ g1 is not gain4, two x1 nmos gates, static
MPo13 g1 g4i vdd vdd pfet_01v8 W=2 L=0.15 nf=1 $ g1 is not gain4, two x1 nmos gates, static
MNo14 g1b ga vss vss nfet_01v8 W=2 L=0.15 nf=1 $ g1b is gain4, two x1 pmos gates, static
MPo14 g1b ga vdd vdd pfet_01v8 W=4 L=0.15 nf=1 $ g1b is gain4, two x1 pmos gates, static
.ends sespa_phases
