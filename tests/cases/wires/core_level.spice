.subckt sespa_core inp inn outp outn vdd vss
xota inp inn outp outn fnp fnn vdd vss sespa_ota
.ends sespa_core
