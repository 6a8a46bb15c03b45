.subckt sespa_boost_pcas fnp fnn gcp gcn sensep sensen vcasp vtail vpsrc vdd vss
* tail
M1 tail vtail vss vss nfet_01v8 W=6.4 L=1 nf=2 $ 40 uA
* input pair
M2 fp fnp tail vss nfet_01v8_lvt W=10 L=0.5 $ gm for 300 MHz into the cascode gate
M3 fn fnn tail vss nfet_01v8_lvt W=10 L=0.5 $ matches M2
* folding sources
M4 fp vpsrc vdd vdd pfet_01v8 W=33.3 L=1 nf=2 $ 40 uA
M5 fn vpsrc vdd vdd pfet_01v8 W=33.3 L=1 nf=2 $ 40 uA
* cascodes
M6 gcp vcasp fp vdd pfet_01v8_lvt W=56.4 L=0.35 $ 20 uA at main cascode density
M7 gcn vcasp fn vdd pfet_01v8_lvt W=56.4 L=0.35 $ 20 uA at main cascode density
* loads
M8 gcp load vss vss nfet_01v8 W=8 L=0.5 nf=4 $ 20 uA, set by the common-mode loop
M9 gcn load vss vss nfet_01v8 W=8 L=0.5 nf=4 $ 20 uA
* common-mode sense, tapped from the outputs one level up
M10 sense sensep senta vdd pfet_01v8_lvt W=16 L=0.35 $ 2.5 uA
M11 load vcasp senta vdd pfet_01v8_lvt W=16 L=0.35 $ reference side
M12 sense sensen sentb vdd pfet_01v8_lvt W=16 L=0.35 $ 2.5 uA
M13 load vcasp sentb vdd pfet_01v8_lvt W=16 L=0.35 $ reference side
M14 senta vpsrc vdd vdd pfet_01v8 W=3.63 L=1 $ 5 uA
M15 sentb vpsrc vdd vdd pfet_01v8 W=3.63 L=1 $ 5 uA
M16 sense sense vss vss nfet_01v8 W=2 L=0.5 $ 5 uA
M17 load load vss vss nfet_01v8 W=2 L=0.5 $ a quarter of a load
.ends
