.subckt sespa_core inp inn outp outn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss
xota inp inn outp outn fnp fnn snp snn gcp gcn gnp gnn vtail vpsrc vnsnk vcmctl vdd vss sespa_ota
xboostn snp snn gnp gnn gnp gnn vcasn vpsrc vnsnk vdd vss sespa_boost_ncas
xboostp fnp fnn gcp gcn gcp gcn vcasp vtail vpsrc vdd vss sespa_boost_pcas
xcmfb outp outn vcm vnsnk vcmfb p1 p1b p2 p2b vdd vss sespa_cmfb
.ends sespa_core
