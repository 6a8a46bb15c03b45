.subckt sespa_bias ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss
* input, self-cascoded so it starts on the pin current alone
MI1 im ibias vss vss nfet_01v8 W=3.2 L=1 $ 20 uA, tail unit
MI2 ibias ibias im vss nfet_01v8_lvt W=51.2 L=0.5 $ wide lvt over MI1, holds it in saturation without another level
* copies of the input
MN1 na ibias vss vss nfet_01v8 W=3.2 L=1 $ 20 uA into the source reference
MN2 vpsrc ibias na vss nfet_01v8_lvt W=51.2 L=0.5 $ matches MI2
MN3 nb ibias vss vss nfet_01v8 W=1.6 L=1 $ 10 uA into the vcasp diode
MN4 vcasp ibias nb vss nfet_01v8_lvt W=25.6 L=0.5 $ MI2 at half width
* pmos cascode gate level
MP1 vcasp vcasp vdd vdd pfet_01v8_lvt W=0.97 L=0.35 $ trimmed at five corners for 50 mV on the sources and the pmos cascodes
* source reference, drain at the fold-node level
MP2 pa vpsrc vdd vdd pfet_01v8 W=16.67 L=1 $ 20 uA, source unit, a 30th of MSP
MP3 vpsrc vcasp pa vdd pfet_01v8_lvt W=28.2 L=0.35 $ pmos cascode density, so pa sits at the fold level
* source copies
MP4 pb vpsrc vdd vdd pfet_01v8 W=16.67 L=1 $ source unit
MP5 vtail vcasp pb vdd pfet_01v8_lvt W=56.4 L=0.35 $ half the cascode density, more vsd for MP4
MP6 pc vpsrc vdd vdd pfet_01v8 W=16.67 L=1 $ source unit
MP7 vnsnk vcasp pc vdd pfet_01v8_lvt W=56.4 L=0.35 $ half the cascode density, more vsd for MP6
MP8 pd vpsrc vdd vdd pfet_01v8 W=8.33 L=1 $ half a source unit
MP9 vcasn vcasp pd vdd pfet_01v8_lvt W=28.2 L=0.35 $ half the cascode density, more vsd for MP8
MP10 pe vpsrc vdd vdd pfet_01v8 W=8.33 L=1 $ half a source unit
MP11 vcmi vcasp pe vdd pfet_01v8_lvt W=28.2 L=0.35 $ half the cascode density, more vsd for MP10
* nmos cascode gate level
MK1 vcasn vcasn vss vss nfet_01v8_lvt W=0.66 L=0.9 $ trimmed at five corners for 50 mV on the sinks and the nmos cascodes
* sink reference, drain at the sink-node level
MK2 ka vnsnk vss vss nfet_01v8 W=13.7 L=3 $ 20 uA, sink unit, a 17.5th of the sinks
MK3 vnsnk vcasn ka vss nfet_01v8_lvt W=17.6 L=0.5 $ nmos cascode density, so ka sits at the sink level
* summing-node reset level
MC1 vcmi vcmi vss vss nfet_01v8_lvt W=0.42 L=1 $ 15 times the pair density, sets the tail vds
* tail reference, drain at the tail level
MT1 ta vtail vss vss nfet_01v8 W=3.2 L=1 $ 20 uA, tail unit
MT2 vtail vcmi ta vss nfet_01v8_lvt W=6.4 L=0.5 $ input pair density, so ta sits at the tail level
.ends
