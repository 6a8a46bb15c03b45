.subckt sespa_boost_pcas fnp fnn gcp gcn sensep sensen vcasp vtail vpsrc vdd vss
* tail
M1 tail vtail vss vss nfet_01v8 W=6.0 L=1 nf=2 $ 40 uA, W trimmed for its vds above the unit
* input pair
M2 fp fnp tail vss nfet_01v8_lvt W=20 L=0.5 $ gm for 140 MHz into the cascode gates at tt
M3 fn fnn tail vss nfet_01v8_lvt W=20 L=0.5 $ matches M2
* folding sources
M4 fp vpsrc vdd vdd pfet_01v8 W=33.3 L=1 nf=2 $ 40 uA, two source units
M5 fn vpsrc vdd vdd pfet_01v8 W=33.3 L=1 nf=2 $ 40 uA, two source units
* cascodes
M6 gcp vcasp fp vdd pfet_01v8_lvt W=56.4 L=0.35 $ 20 uA at half the main cascode density, vsd for M4
M7 gcn vcasp fn vdd pfet_01v8_lvt W=56.4 L=0.35 $ matches M6
* loads
M8 gcp load vss vss nfet_01v8 W=8 L=0.5 nf=4 $ 20 uA, four M17 fingers
M9 gcn load vss vss nfet_01v8 W=8 L=0.5 nf=4 $ 20 uA, four M17 fingers
* common-mode sense, tapped from the outputs one level up
M10 sense sensep senta vdd pfet_01v8_lvt W=16 L=0.35 $ wide, keeps senta under the fold level
M11 load vcasp senta vdd pfet_01v8_lvt W=16 L=0.35 $ reference side
M12 sense sensen sentb vdd pfet_01v8_lvt W=16 L=0.35 $ wide, keeps sentb under the fold level
M13 load vcasp sentb vdd pfet_01v8_lvt W=16 L=0.35 $ reference side
M14 senta vpsrc vdd vdd pfet_01v8 W=3.49 L=1 $ 5 uA, trimmed for the load balance
M15 sentb vpsrc vdd vdd pfet_01v8 W=3.49 L=1 $ 5 uA, trimmed for the load balance
M16 sense sense vss vss nfet_01v8 W=2 L=0.5 $ 5 uA
M17 load load vss vss nfet_01v8 W=2 L=0.5 $ 5 uA, a quarter of a load
.ends
