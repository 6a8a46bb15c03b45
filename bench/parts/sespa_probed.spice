* Every probe is a 0 V source in series and a current source in shunt, as in
* Tian's loop-gain method. All are idle until a testbench alters their ac
* values.

.subckt sespa_core_probed inp inn outp outn vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vcmfb_bias vdd vss
xota inp_o inn_o outp outn fnp fnn snp snn gcp_o gcn_o gnp_o gnn_o vtail vpsrc vnsnk vcmfb_o vdd vss sespa_ota
xboostn snp snn gnp gnn gnp_o gnn_o vcasn vpsrc vnsnk vdd vss sespa_boost_ncas
xboostp fnp fnn gcp gcn gcp_o gcn_o vcasp vtail vpsrc vdd vss sespa_boost_pcas
xcmfb outp outn vcm vnsnk vcmfb p1 p1b p2 p2b vdd vss sespa_cmfb
xwires inp inn outp outn fnp fnn snp snn gcp gcn gnp gnn vcmfb vcmfb_o vss sespa_core_wires

* differential loop at the ota inputs
vdmp inp_o inp dc 0 ac 0
vdmn inn_o inn dc 0 ac 0
idmp vss inp_o dc 0 ac 0
idmn vss inn_o dc 0 ac 0

* common-mode loop at the cmfb control
vcm1 vcmfb_o vcmfb dc 0 ac 0
icm1 vss vcmfb_o dc 0 ac 0
rcmfb vcmfb_bias vcmfb 100g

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

* folding-pole injection, with ac ground on the pmos cascode gates
ifnp vss fnp dc 0 ac 0
ifnn vss fnn dc 0 ac 0
chp gcp_o vss 1e-18
chn gcn_o vss 1e-18
.ends sespa_core_probed

.subckt sespa_probed vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb_bias vdd vss
xbias ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss sespa_bias
xphases phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_phases
xgain vinp vinn sump sumn voutp voutn vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_gain
xcore sumn sump voutp voutn vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vcmfb_bias vdd vss sespa_core_probed
csump sump vss 30f
csumn sumn vss 30f
.ends sespa_probed
