.subckt sespa_gain vinp vinn sump sumn outp outn vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss
* capacitors, side p: top plates on sump
Csp1 sump bsp cap_mim_m3_1 W=11 L=11 $ cs1 unit 1 of 5, 0.25 pf
Csp2 sump bsp cap_mim_m3_1 W=11 L=11 $ cs1 unit 2 of 5, 0.25 pf
Csp3 sump bsp cap_mim_m3_1 W=11 L=11 $ cs1 unit 3 of 5, 0.25 pf
Csp4 sump bsp cap_mim_m3_1 W=11 L=11 $ cs1 unit 4 of 5, 0.25 pf
Csp5 sump bsp cap_mim_m3_1 W=11 L=11 $ cs1 unit 5 of 5, 0.25 pf
Cxp1 sump bxp cap_mim_m3_1 W=11 L=11 $ cx unit 1 of 3, joins cs in x4 or cf in x1
Cxp2 sump bxp cap_mim_m3_1 W=11 L=11 $ cx unit 2 of 3, joins cs in x4 or cf in x1
Cxp3 sump bxp cap_mim_m3_1 W=11 L=11 $ cx unit 3 of 3, joins cs in x4 or cf in x1
Cfp1 sump outp cap_mim_m3_1 W=11 L=11 $ cf unit 1 of 2, permanent feedback
Cfp2 sump outp cap_mim_m3_1 W=11 L=11 $ cf unit 2 of 2, permanent feedback
* capacitors, side n: top plates on sumn
Csn1 sumn bsn cap_mim_m3_1 W=11 L=11 $ cs1 unit 1 of 5, 0.25 pf
Csn2 sumn bsn cap_mim_m3_1 W=11 L=11 $ cs1 unit 2 of 5, 0.25 pf
Csn3 sumn bsn cap_mim_m3_1 W=11 L=11 $ cs1 unit 3 of 5, 0.25 pf
Csn4 sumn bsn cap_mim_m3_1 W=11 L=11 $ cs1 unit 4 of 5, 0.25 pf
Csn5 sumn bsn cap_mim_m3_1 W=11 L=11 $ cs1 unit 5 of 5, 0.25 pf
Cxn1 sumn bxn cap_mim_m3_1 W=11 L=11 $ cx unit 1 of 3, joins cs in x4 or cf in x1
Cxn2 sumn bxn cap_mim_m3_1 W=11 L=11 $ cx unit 2 of 3, joins cs in x4 or cf in x1
Cxn3 sumn bxn cap_mim_m3_1 W=11 L=11 $ cx unit 3 of 3, joins cs in x4 or cf in x1
Cfn1 sumn outn cap_mim_m3_1 W=11 L=11 $ cf unit 1 of 2, permanent feedback
Cfn2 sumn outn cap_mim_m3_1 W=11 L=11 $ cf unit 2 of 2, permanent feedback
* summing-node reset to vcmi on p1e, side p
MNsrp sump p1e vcmi vss nfet_01v8_lvt W=8 L=0.15 nf=1 $ carries vcmi, ron 0.86 kohm max at ss_cold
MPsrp sump p1eb vcmi vdd pfet_01v8_lvt W=20 L=0.35 nf=2 $ carries 0.95 v to vdd, drain on sum node
* input sampling, side p: cs1 on p1, cx on p1x
MNisp bsp p1 vinp vss nfet_01v8_lvt W=8 L=0.15 nf=1 $ ron 0.86 kohm max at ss_cold, tau 1.1 ns
MPisp bsp p1b vinp vdd pfet_01v8_lvt W=20 L=0.35 nf=2 $ carries 0.95 v to vdd for the input
MNixp bxp p1x vinp vss nfet_01v8_lvt W=8 L=0.15 nf=1 $ same size as the cs1 switch, tau 0.6 ns
MPixp bxp p1xb vinp vdd pfet_01v8_lvt W=20 L=0.35 nf=2 $ carries 0.95 v to vdd for the input
* output reset to vcm on p1, side p
MNorp outp p1 vcm vss nfet_01v8_lvt W=100 L=0.15 nf=10 $ ron 48 ohm at vcm ss_cold, gm r 0.17
MPorp outp p1b vcm vdd pfet_01v8_lvt W=220 L=0.35 nf=20 $ carries 0.95 v to vdd, 75 ohm max at ss_cold
* x1 range: cx bottom plate to outp, static g1
MNgp outp g1 bxp vss nfet_01v8_lvt W=44 L=0.15 nf=4 $ in the x1 loop, ron 167 ohm max at ss_cold
MPgp outp g1b bxp vdd pfet_01v8_lvt W=100 L=0.35 nf=10 $ carries 0.95 v to vdd, drain on out
* summing-node reset to vcmi on p1e, side n
MNsrn sumn p1e vcmi vss nfet_01v8_lvt W=8 L=0.15 nf=1 $ carries vcmi, ron 0.86 kohm max at ss_cold
MPsrn sumn p1eb vcmi vdd pfet_01v8_lvt W=20 L=0.35 nf=2 $ carries 0.95 v to vdd, drain on sum node
* input sampling, side n: cs1 on p1, cx on p1x
MNisn bsn p1 vinn vss nfet_01v8_lvt W=8 L=0.15 nf=1 $ ron 0.86 kohm max at ss_cold, tau 1.1 ns
MPisn bsn p1b vinn vdd pfet_01v8_lvt W=20 L=0.35 nf=2 $ carries 0.95 v to vdd for the input
MNixn bxn p1x vinn vss nfet_01v8_lvt W=8 L=0.15 nf=1 $ same size as the cs1 switch, tau 0.6 ns
MPixn bxn p1xb vinn vdd pfet_01v8_lvt W=20 L=0.35 nf=2 $ carries 0.95 v to vdd for the input
* output reset to vcm on p1, side n
MNorn outn p1 vcm vss nfet_01v8_lvt W=100 L=0.15 nf=10 $ ron 48 ohm at vcm ss_cold, gm r 0.17
MPorn outn p1b vcm vdd pfet_01v8_lvt W=220 L=0.35 nf=20 $ carries 0.95 v to vdd, 75 ohm max at ss_cold
* x1 range: cx bottom plate to outn, static g1
MNgn outn g1 bxn vss nfet_01v8_lvt W=44 L=0.15 nf=4 $ in the x1 loop, ron 167 ohm max at ss_cold
MPgn outn g1b bxn vdd pfet_01v8_lvt W=100 L=0.35 nf=10 $ carries 0.95 v to vdd, drain on out
* bottom-plate shorts in phase 2
MNbs bsp p2 bsn vss nfet_01v8_lvt W=44 L=0.15 nf=4 $ cs1 short in the loop, 167 ohm max at ss_cold
MPbs bsp p2b bsn vdd pfet_01v8_lvt W=100 L=0.35 nf=10 $ carries 0.95 v to vdd
MNbx bxp p2x bxn vss nfet_01v8_lvt W=44 L=0.15 nf=4 $ cx short in x4, same size as the cs1 short
MPbx bxp p2xb bxn vdd pfet_01v8_lvt W=100 L=0.35 nf=10 $ carries 0.95 v to vdd
.ends sespa_gain
