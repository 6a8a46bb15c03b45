* sespa_core_leaves with the outputs of the pmos-cascode booster crossed,
* which turns its loop into positive feedback; the assembly test must report it
.subckt sespa_core_leaves inp inn outp outn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss
xota inp inn outp outn fnp fnn snp snn gcp_o gcn_o gnp_o gnn_o vtail vpsrc vnsnk vcmctl vdd vss sespa_ota
xboostn snp snn gnp gnn gnp_o gnn_o vcasn vpsrc vnsnk vdd vss sespa_boost_ncas
xboostp fnp fnn gcn gcp gcp_o gcn_o vcasp vtail vpsrc vdd vss sespa_boost_pcas
xcmfb outp outn vcm vnsnk vcmfb p1 p1b p2 p2b vdd vss sespa_cmfb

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
