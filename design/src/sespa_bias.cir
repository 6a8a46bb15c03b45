.subckt sespa_bias ibias vcmi vpsrc vnsnk vcasn vcasp vdd vss
* reference
M0 ibias ibias vss vss nfet_01v8 W=3.2 L=1 $ 20 uA unit, the tail is 25 units, so ibias is the tail gate
* source reference
M1 vpsrc ibias vss vss nfet_01v8 W=3.2 L=1 $ copies the 20 uA unit
M2 vpsrc vpsrc vdd vdd pfet_01v8 W=8 L=1 $ 20 uA unit, each source is 30 units
* sink reference
M3 vnsnk vpsrc vdd vdd pfet_01v8 W=8 L=1 $ one source unit, 20 uA
M4 vnsnk ibias vss vss nfet_01v8 W=1.33 L=1 $ takes half a tail unit over 30, 8.3 uA
M5 vnsnk vnsnk vss vss nfet_01v8 W=5 L=2 $ the rest, 11.7 uA, sized so the cmfb share sits at vnsnk at tt
* nmos cascode gate
M6 vcasn vpsrc vdd vdd pfet_01v8 W=4 L=1 $ 10 uA
M7 vcasn vcasn rn vss nfet_01v8_lvt W=1.7 L=0.5 $ cascode density, tracks its vgs
R1 rn vss vss res_high_po_0p35 W=0.35 L=24 $ 0.3 V under the replica, sink headroom
* pmos cascode gate
M8 vcasp ibias vss vss nfet_01v8 W=1.6 L=1 $ 10 uA
M9 vcasp vcasp rp vdd pfet_01v8_lvt W=4.6 L=0.35 $ cascode density, tracks its vsg
R2 vdd rp vss res_high_po_0p35 W=0.35 L=20 $ 0.3 V above the replica, source headroom
* summing-node reset level
M10 vcmi vpsrc vdd vdd pfet_01v8 W=4 L=1 $ 10 uA
M11 vcmi vcmi rc vss nfet_01v8_lvt W=3.2 L=0.5 $ input pair density
R3 rc vss vss res_high_po_0p35 W=0.35 L=20 $ tail headroom under the pair
.ends
