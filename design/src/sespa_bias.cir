.subckt sespa_bias ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss
* input, self-cascoded so it starts on the pin current alone
MI1 im ibias vss vss nfet_01v8 W=3.2 L=1 $ 20 uA, tail unit
MI2 ibias ibias im vss nfet_01v8_lvt W=51.2 L=0.5 $ lvt at half the pair density, holds MI1 in saturation
* copies of the input
MN1 na ibias vss vss nfet_01v8 W=3.2 L=1 $ 20 uA into the source reference
MN2 vpsrc ibias na vss nfet_01v8_lvt W=51.2 L=0.5 $ matches MI2
MN3 nb ibias vss vss nfet_01v8 W=1.6 L=1 $ 10 uA into the vcasp diode
MN4 vcasp ibias nb vss nfet_01v8_lvt W=25.6 L=0.5 $ matches MI2 at half width
* pmos cascode gate level
MP1 vcasp vcasp vdd vdd pfet_01v8_lvt W=1 L=0.35 $ pmos cascode density over 8, margin of the sources
* source reference, drain at the fold-node level
MP2 pa vpsrc vdd vdd pfet_01v8 W=16.67 L=1 $ 20 uA, source unit, a 30th of MSP
MP3 vpsrc vcasp pa vdd pfet_01v8_lvt W=28.2 L=0.35 $ pmos cascode density
* source copies
MP4 pb vpsrc vdd vdd pfet_01v8 W=16.67 L=1 $ 20 uA into the tail reference
MP5 vtail vcasp pb vdd pfet_01v8_lvt W=56.4 L=0.35 $ pmos cascode density
MP6 pc vpsrc vdd vdd pfet_01v8 W=16.67 L=1 $ 20 uA into the sink reference
MP7 vnsnk vcasp pc vdd pfet_01v8_lvt W=56.4 L=0.35 $ pmos cascode density
MP8 pd vpsrc vdd vdd pfet_01v8 W=8.33 L=1 $ 10 uA into the vcasn diode
MP9 vcasn vcasp pd vdd pfet_01v8_lvt W=28.2 L=0.35 $ pmos cascode density
MP10 pe vpsrc vdd vdd pfet_01v8 W=8.33 L=1 $ 10 uA into the vcmi diode
MP11 vcmi vcasp pe vdd pfet_01v8_lvt W=28.2 L=0.35 $ pmos cascode density
* nmos cascode gate level
MK1 vcasn vcasn vss vss nfet_01v8_lvt W=0.65 L=0.9 $ margin of the sinks
* sink reference, drain at the sink-node level
MK2 ka vnsnk vss vss nfet_01v8 W=13.7 L=3 $ 20 uA, a 17.5th of the sinks
MK3 vnsnk vcasn ka vss nfet_01v8_lvt W=14.1 L=0.5 $ nmos cascode density
* summing-node reset level
MC1 vcmi vcmi vss vss nfet_01v8_lvt W=0.42 L=1 $ 8 times the pair density, sets the tail vds
* tail reference, drain at the tail level
MT1 ta vtail vss vss nfet_01v8 W=3.2 L=1 $ 20 uA, tail unit
MT2 vtail vcmi ta vss nfet_01v8_lvt W=6.4 L=0.5 $ input pair density
.ends
