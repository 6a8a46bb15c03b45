.include spice/sespa_core.spice

.subckt sespa vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias vdd vss
xbias ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss sespa_bias
xphases phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_phases

* sump feeds the inverting input, so voutp - voutn follows vinp - vinn
xgain vinp vinn sump sumn voutp voutn vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_gain
* the cmfb output and the ota's common-mode control are joined here, outside the core
xcore sumn sump voutp voutn vcmfb vcmfb vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss sespa_core
.ends sespa
