.subckt sespa_ota inp inn outp outn fnp fnn snp snn gcp gcn gnp gnn vtail vpsrc vnsnk vcmfb vdd vss
* input pair, two by two
M1a fnn inp tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ gm 3.5 mS at ss_hot with its twin
M1b fnn inp tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ twin of M1a
M2a fnp inn tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ matches M1a
M2b fnp inn tail vss nfet_01v8_lvt W=40 L=0.5 nf=2 $ matches M1a
* tail
MT tail vtail vss vss nfet_01v8 W=80 L=1 nf=25 $ 500 uA, 25 fingers of the tail unit
* pmos sources
MSP fnp vpsrc vdd vdd pfet_01v8 W=500 L=1 nf=30 $ 600 uA in 30 fingers of the source unit, vdsat 0.20 V at ss_hot
MSN fnn vpsrc vdd vdd pfet_01v8 W=500 L=1 nf=30 $ matches MSP
* pmos cascodes
MCP outp gcp fnp vdd pfet_01v8_lvt W=480 L=0.35 nf=8 $ lvt for gate level at cold, vdsat 0.13 V at ss_hot
MCN outn gcn fnn vdd pfet_01v8_lvt W=480 L=0.35 nf=8 $ matches MCP
* nmos cascodes
MNP outp gnp snp vss nfet_01v8_lvt W=300 L=0.5 nf=10 $ vdsat 0.10 V at ss_hot
MNN outn gnn snn vss nfet_01v8_lvt W=300 L=0.5 nf=10 $ matches MNP
* sinks
MKP snp vnsnk vss vss nfet_01v8 W=185 L=3 nf=13 $ fixed share, L=3 for flicker
MKN snn vnsnk vss vss nfet_01v8 W=185 L=3 nf=13 $ matches MKP
MFP snp vcmfb vss vss nfet_01v8 W=54 L=3 nf=4 $ steered by the cmfb, about a fifth of the sink
MFN snn vcmfb vss vss nfet_01v8 W=54 L=3 nf=4 $ matches MFP
.ends
