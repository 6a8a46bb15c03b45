* sespa_core, extracted by Magic
.subckt sespa_core inp inn outp outn vdd vss
X0 fnp inp xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
Cw0 fnp outp 61.3e-15
Cw1 fnp xota_tail 2e-15
Cw2 outp fnp 0.7e-15
Cw3 xota_tail xota_other 5e-15
Cw4 outn vss 40f
Cw5 fnn vss 1.2e-18
.ends
