.subckt sespa_cmfb outp outn vcm vnsnk vcmfb p1 p1b p2 p2b vdd vss

* sense capacitors
Ccp vcmfb outp cap_mim_m3_1 W=7 L=7 $ about 0.1 pf, top plate on vcmfb
Ccn vcmfb outn cap_mim_m3_1 W=7 L=7 $ about 0.1 pf, top plate on vcmfb

* refresh capacitors
Crp refresh_top_p refresh_bottom_p cap_mim_m3_1 W=7 L=7 $ equal to cc, halves the error per cycle
Crn refresh_top_n refresh_bottom_n cap_mim_m3_1 W=7 L=7 $ equal to cc, halves the error per cycle

* charge to vnsnk minus vcm in p1
Mnsp refresh_top_p p1 vnsnk vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ small, carries the low sink bias
Mpsp refresh_top_p p1b vnsnk vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ small, cancels nmos charge
Mnvp refresh_bottom_p p1 vcm vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ under 25 kohm at ss_cold mid-rail
Mpvp refresh_bottom_p p1b vcm vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ small, cancels nmos charge
Mnsn refresh_top_n p1 vnsnk vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ small, carries the low sink bias
Mpsn refresh_top_n p1b vnsnk vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ small, cancels nmos charge
Mnvn refresh_bottom_n p1 vcm vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ under 25 kohm at ss_cold mid-rail
Mpvn refresh_bottom_n p1b vcm vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ small, cancels nmos charge

* parallel to cc in p2
Mncp refresh_top_p p2 vcmfb vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ small, little charge on vcmfb
Mpcp refresh_top_p p2b vcmfb vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ small, cancels nmos charge
Mnop refresh_bottom_p p2 outp vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ tau with cr about 2 ns at ss_cold
Mpop refresh_bottom_p p2b outp vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ carries the upper output swing
Mncn refresh_top_n p2 vcmfb vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ small, little charge on vcmfb
Mpcn refresh_top_n p2b vcmfb vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ small, cancels nmos charge
Mnon refresh_bottom_n p2 outn vss nfet_01v8_lvt W=1 L=0.15 nf=1 $ tau with cr about 2 ns at ss_cold
Mpon refresh_bottom_n p2b outn vdd pfet_01v8_lvt W=1 L=0.35 nf=1 $ carries the upper output swing

.ends sespa_cmfb
