* The top level of spice/sespa.spice with loop-breaking probes at the ports
* of sespa_core, which is instantiated unchanged so that its extracted
* netlist can take its place. Each probe is a 0 V source in series and a
* current source in shunt on the core side (Tian's method), idle until a
* testbench alters it. tests/test_assemblies.py holds this copy to the
* product netlist.

.include bench/parts/sespa_top_wires.spice

.subckt sespa_loops vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd vss
xbias ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss sespa_bias
xphases phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_phases
xgain vinp vinn sump sumn voutp voutn vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_gain
xcore inp inn voutp voutn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss sespa_core
xwires sump sumn vss sespa_top_wires

* differential loop at the core inputs
vdmp inp sumn dc 0 ac 0
vdmn inn sump dc 0 ac 0
idmp vss inp dc 0 ac 0
idmn vss inn dc 0 ac 0

* common-mode loop between the cmfb output and the ota's control
vcm1 vcmctl vcmfb dc 0 ac 0
icm1 vss vcmctl dc 0 ac 0
.ends sespa_loops
