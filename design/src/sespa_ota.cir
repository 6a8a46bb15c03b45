.subckt sespa_ota inp inn outp outn fnp fnn snp snn gcp gcn gnp gnn vtail vpsrc vnsnk vcmfb vdd vss
* input pair, two by two
M1a fnn inp tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ gm 3.5 mS at ss_hot with its twin
M1b fnn inp tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ twin of M1a
M2a fnp inn tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ matches M1a
M2b fnp inn tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ matches M1a
* tail
MT tail vtail vss vss nfet_01v8 W=75 L=1 nf=25 $ 500 uA, 25 reference units
* pmos sources
MSP fnp vpsrc vdd vdd pfet_01v8 W=500 L=1 nf=12 $ 600 uA, 30 reference units
MSN fnn vpsrc vdd vdd pfet_01v8 W=500 L=1 nf=12 $ 600 uA, 30 reference units
* pmos cascodes
MCP outp gcp fnp vdd pfet_01v8_lvt W=480 L=0.35 nf=8 $ lvt for gate level at cold
MCN outn gcn fnn vdd pfet_01v8_lvt W=480 L=0.35 nf=8 $ lvt for gate level at cold
* nmos cascodes
MNP outp gnp snp vss nfet_01v8_lvt W=240 L=0.5 nf=8 $ vdsat
MNN outn gnn snn vss nfet_01v8_lvt W=240 L=0.5 nf=8 $ vdsat
* sinks
MKP snp vnsnk vss vss nfet_01v8 W=201 L=3 nf=4 $ fixed share, long for flicker
MKN snn vnsnk vss vss nfet_01v8 W=201 L=3 nf=4 $ fixed share
MFP snp vcmfb vss vss nfet_01v8 W=27 L=3 nf=2 $ steered by the cmfb
MFN snn vcmfb vss vss nfet_01v8 W=27 L=3 nf=2 $ steered by the cmfb
.ends
