* The booster loops can only be broken inside the core, so the benches that
* use this file run on the leaf schematics, not on the drawn core. They carry
* the drawn core's wiring between the nets of the core's own level, taken from
* its extraction, with the cascode-gate wiring on the ota side of the probes.
* The deck brings the leaves itself, because once the core is drawn they are
* no longer cells of the configuration; while they are, signoff drops these
* copies for its own. tests/test_assemblies.py holds both subcircuits to the
* product netlists.
.include build/netlist/sespa_ota.spice
.include build/netlist/sespa_boost_ncas.spice
.include build/netlist/sespa_boost_pcas.spice
.include build/netlist/sespa_cmfb.spice
.include bench/parts/sespa_core_wires.spice
.include bench/parts/sespa_top_wires.spice

.subckt sespa_core_leaves inp inn outp outn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss
xota inp inn outp outn fnp fnn snp snn gcp_o gcn_o gnp_o gnn_o vtail vpsrc vnsnk vcmctl vdd vss sespa_ota
xboostn snp snn gnp gnn gnp_o gnn_o vcasn vpsrc vnsnk vdd vss sespa_boost_ncas
xboostp fnp fnn gcp gcn gcp_o gcn_o vcasp vtail vpsrc vdd vss sespa_boost_pcas
xcmfb outp outn vcm vnsnk vcmfb p1 p1b p2 p2b vdd vss sespa_cmfb
xwires inp inn outp outn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd fnn fnp gcn_o gcp_o gnn_o gnp_o snn snp vss sespa_core_wires

* Booster loops at the cascode gates. The common-mode sense of each booster
* sits on the gate side of the probe, so the common-mode injection breaks the
* booster's own common-mode loop together with the path through the cascodes.
vbnp gnp_o gnp dc 0 ac 0
vbnn gnn_o gnn dc 0 ac 0
ibnp vss gnp_o dc 0 ac 0
ibnn vss gnn_o dc 0 ac 0
vbpp gcp_o gcp dc 0 ac 0
vbpn gcn_o gcn dc 0 ac 0
ibpp vss gcp_o dc 0 ac 0
ibpn vss gcn_o dc 0 ac 0

* folding-pole injection at the cascode sources
ifnp vss fnp dc 0 ac 0
ifnn vss fnn dc 0 ac 0
isnp vss snp dc 0 ac 0
isnn vss snn dc 0 ac 0

* cascode gates to ac ground when altered to 1 F, which holds the booster
chp gcp_o vss 1e-18
chn gcn_o vss 1e-18
cnp gnp_o vss 1e-18
cnn gnn_o vss 1e-18
.ends sespa_core_leaves

* sespa_loops with the core above in place of sespa_core
.subckt sespa_loops_leaves vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd vss
xbias ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss sespa_bias
xphases phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_phases
xgain vinp vinn sump sumn voutp voutn vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_gain
xcore inp inn voutp voutn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss sespa_core_leaves
xwires sump sumn vss sespa_top_wires

* differential loop at the core inputs
vdmp inp sumn dc 0 ac 0
vdmn inn sump dc 0 ac 0
idmp vss inp dc 0 ac 0
idmn vss inn dc 0 ac 0

* common-mode loop between the cmfb output and the ota's control
vcm1 vcmctl vcmfb dc 0 ac 0
icm1 vss vcmctl dc 0 ac 0
.ends sespa_loops_leaves
