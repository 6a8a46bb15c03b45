.subckt sespa_core inp inn outp outn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss
xota inp inn outp outn fnp fnn snp snn gcp gcn gnp gnn vtail vpsrc vnsnk vcmctl vdd vss sespa_ota
xboostn snp snn gnp gnn gnp gnn vcasn vpsrc vnsnk vdd vss sespa_boost_ncas
xboostp fnp fnn gcp gcn gcp gcn vcasp vtail vpsrc vdd vss sespa_boost_pcas
xcmfb outp outn vcm vnsnk vcmfb p1 p1b p2 p2b vdd vss sespa_cmfb

* estimated wiring until the core is drawn
xwires inp inn outp outn fnp fnn snp snn gcp gcn gnp gnn vcmfb vcmctl vss sespa_core_wires
.ends sespa_core

* Wire loads are estimates, largest on the outputs, until the extracted core
* replaces the schematic and this subcircuit is removed.
.subckt sespa_core_wires inp inn outp outn fnp fnn snp snn gcp gcn gnp gnn vcmfb vcmctl vss
cinp inp vss 20f
cinn inn vss 20f
coutp outp vss 40f
coutn outn vss 40f
cfnp fnp vss 20f
cfnn fnn vss 20f
csnp snp vss 15f
csnn snn vss 15f
cgcp gcp vss 10f
cgcn gcn vss 10f
cgnp gnp vss 10f
cgnn gnn vss 10f
ccmfb vcmfb vss 5f
ccmctl vcmctl vss 5f
.ends sespa_core_wires
