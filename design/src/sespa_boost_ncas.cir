.subckt sespa_boost_ncas snp snn gnp gnn sensep sensen vcasn vpsrc vnsnk vdd vss
* tail
M1 tail vpsrc vdd vdd pfet_01v8 W=33.3 L=1 nf=2 $ 40 uA
* input pair
M2 fp snp tail vdd pfet_01v8_lvt W=16 L=0.35 $ gm for 300 MHz into the cascode gate
M3 fn snn tail vdd pfet_01v8_lvt W=16 L=0.35 $ matches M2
* folding sinks
M4 fp vnsnk vss vss nfet_01v8 W=27.4 L=3 $ 40 uA
M5 fn vnsnk vss vss nfet_01v8 W=27.4 L=3 $ 40 uA
* cascodes
M6 gnp vcasn fp vss nfet_01v8_lvt W=14.1 L=0.5 $ 20 uA at main cascode density
M7 gnn vcasn fn vss nfet_01v8_lvt W=14.1 L=0.5 $ 20 uA at main cascode density
* loads
M8 gnp load vdd vdd pfet_01v8 W=8 L=0.5 nf=4 $ 20 uA, set by the common-mode loop, short for its gate pole
M9 gnn load vdd vdd pfet_01v8 W=8 L=0.5 nf=4 $ 20 uA
* common-mode sense, tapped from the outputs one level up
M10 sense sensep senta vss nfet_01v8_lvt W=2 L=0.5 $ small, 2.5 uA
M11 load vcasn senta vss nfet_01v8_lvt W=2 L=0.5 $ reference side
M12 sense sensen sentb vss nfet_01v8_lvt W=2 L=0.5 $ small, 2.5 uA
M13 load vcasn sentb vss nfet_01v8_lvt W=2 L=0.5 $ reference side
M14 senta vnsnk vss vss nfet_01v8 W=4.05 L=3 $ 5 uA
M15 sentb vnsnk vss vss nfet_01v8 W=4.05 L=3 $ 5 uA
M16 sense sense vdd vdd pfet_01v8 W=2 L=0.5 $ 5 uA
M17 load load vdd vdd pfet_01v8 W=2 L=0.5 $ a quarter of a load
.ends
