sespa switch phases, order and gaps at the end of phi1
.include bench/parts/clocks.spice
.include build/netlist/sespa_gain.spice

.csparam half={vdd/2}

vsupply vdd 0 {vdd}
vgain4 gain4_drive 0 {vdd}
rgain4 gain4_drive gain4 {clock_rsource}
xclocks phi1 phi2 vdd 0 sespa_clocks

xphases phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd 0 sespa_phases

* load: the gain network with its analog ports held, x4
vvin vin 0 0.7
vvcm vcm 0 0.85
vvcmi vcmi 0 0.9
xgain vin vin vcmi vcmi vcm vcm vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd 0 sespa_gain

* cmfb switch gates and the core's wiring on the phase lines
cload1 p1 0 0.1p
cload2 p1b 0 0.1p
cload3 p2 0 0.1p
cload4 p2b 0 0.1p

.control
set num_threads=1
save v(phi1) v(phi2) v(p1e) v(p1eb) v(p1) v(p1b) v(p1x) v(p1xb)
tran 5p 320n 0 10p

* second end of phi1: phi1 falls near 296.75 ns, phi2 rises near 300.25 ns
meas tran p1e_off when v(p1e)=$&half fall=1 from=290n
meas tran p1eb_off when v(p1eb)=$&half rise=1 from=290n
meas tran p1_off when v(p1)=$&half fall=1 from=290n
meas tran p1b_off when v(p1b)=$&half rise=1 from=290n
meas tran p1x_off when v(p1x)=$&half fall=1 from=290n
meas tran p1xb_off when v(p1xb)=$&half rise=1 from=290n
meas tran phi2_on when v(phi2)=$&half rise=1 from=290n

* the early switch is off once both of its gates are; a late switch starts
* to open at its first gate and is off at its last (max(a, b) is (a+b+|a-b|)/2)
let early_off = (p1e_off + p1eb_off + abs(p1e_off - p1eb_off))/2
let late_p1_first = (p1_off + p1b_off - abs(p1_off - p1b_off))/2
let late_p1x_first = (p1x_off + p1xb_off - abs(p1x_off - p1xb_off))/2
let late_first = (late_p1_first + late_p1x_first - abs(late_p1_first - late_p1x_first))/2
let late_p1_off = (p1_off + p1b_off + abs(p1_off - p1b_off))/2
let late_p1x_off = (p1x_off + p1xb_off + abs(p1x_off - p1xb_off))/2
let late_off = (late_p1_off + late_p1x_off + abs(late_p1_off - late_p1x_off))/2
let early_gap_ns = (late_first - early_off)*1e9
let late_gap_ns = (phi2_on - late_off)*1e9
print early_gap_ns late_gap_ns
.endc

.end
