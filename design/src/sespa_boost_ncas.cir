.subckt sespa_boost_ncas snp snn gnp gnn sensep sensen vcasn vpsrc vnsnk vdd vss
* tail
M1 tail vpsrc vdd vdd pfet_01v8 W=48.3 L=1 nf=3 $ 60 uA, three source units, W trimmed for its vsd
* input pair
M2 fp snp tail vdd pfet_01v8_lvt W=32 L=0.35 $ gm for 150 MHz into the cascode gates at tt
M3 fn snn tail vdd pfet_01v8_lvt W=32 L=0.35 $ matches M2
* folding sinks
M4 fp vnsnk vss vss nfet_01v8 W=34.25 L=3 nf=2 $ 50 uA, two and a half sink units
M5 fn vnsnk vss vss nfet_01v8 W=34.25 L=3 nf=2 $ 50 uA, two and a half sink units
* cascodes
M6 gnp vcasn fp vss nfet_01v8_lvt W=17.6 L=0.5 $ 20 uA at main cascode density
M7 gnn vcasn fn vss nfet_01v8_lvt W=17.6 L=0.5 $ 20 uA at main cascode density
* loads
M8 gnp load vdd vdd pfet_01v8 W=8 L=0.5 nf=4 $ 20 uA, four M17 fingers
M9 gnn load vdd vdd pfet_01v8 W=8 L=0.5 nf=4 $ 20 uA, four M17 fingers
* common-mode sense, tapped from the outputs one level up
M10 sense sensep senta vss nfet_01v8_lvt W=2 L=0.5 $ 2.5 uA, sized for the common-mode phase margin
M11 load vcasn senta vss nfet_01v8_lvt W=2 L=0.5 $ reference side
M12 sense sensen sentb vss nfet_01v8_lvt W=2 L=0.5 $ 2.5 uA
M13 load vcasn sentb vss nfet_01v8_lvt W=2 L=0.5 $ reference side
M14 senta vnsnk vss vss nfet_01v8 W=3.68 L=3 $ 5 uA, trimmed for the load balance
M15 sentb vnsnk vss vss nfet_01v8 W=3.68 L=3 $ 5 uA, trimmed for the load balance
M16 sense sense vdd vdd pfet_01v8 W=2 L=0.5 $ 5 uA
M17 load load vdd vdd pfet_01v8 W=2 L=0.5 $ 5 uA, a quarter of a load
.ends
