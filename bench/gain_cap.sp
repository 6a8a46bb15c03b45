sespa_gain summing-node capacitance and charge ratios

.csparam high={vdd}

vsupply vdd 0 {vdd}

* phases from dc sources through the clock drivers' resistance, set per case
vp1e p1e_drive 0 0
vp1eb p1eb_drive 0 {vdd}
vp1 p1_drive 0 0
vp1b p1b_drive 0 {vdd}
vp2 p2_drive 0 {vdd}
vp2b p2b_drive 0 0
vp1x p1x_drive 0 0
vp1xb p1xb_drive 0 {vdd}
vp2x p2x_drive 0 {vdd}
vp2xb p2xb_drive 0 0
vg1 g1_drive 0 0
vg1b g1b_drive 0 {vdd}
rp1e p1e_drive p1e 100
rp1eb p1eb_drive p1eb 100
rp1 p1_drive p1 100
rp1b p1b_drive p1b 100
rp2 p2_drive p2 100
rp2b p2b_drive p2b 100
rp1x p1x_drive p1x 100
rp1xb p1xb_drive p1xb 100
rp2x p2x_drive p2x 100
rp2xb p2xb_drive p2xb 100
rg1 g1_drive g1 100
rg1b g1b_drive g1b 100

* every analog port held by a source at its operating level
vsump sump 0 dc 0.9 ac 0
vsumn sumn 0 dc 0.9 ac 0
vinp vinp 0 dc 0.9 ac 0
vinn vinn 0 dc 0.9 ac 0
voutp outp 0 dc 0.85 ac 0
voutn outn 0 dc 0.85 ac 0
vvcm vcm 0 0.85
vvcmi vcmi 0 0.9

xdut vinp vinn sump sumn outp outn vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd 0 sespa_gain

* one unit alone, the reference for the ten units on each summing node
vunit unit 0 dc 0.9 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
set num_threads=1
set frequency = 1e6
let omega = 2*pi*$frequency
set omega = "$&omega"
save i(vsump) i(vsumn) i(vunit)

* phi2, x4: summing nodes driven apart, so the shorted bottom plates sit at
* ac ground; every capacitance on a summing node draws current
alter vsump ac = 0.5
alter vsumn ac = -0.5
ac lin 1 $frequency $frequency
let total_p = imag(-i(vsump))/(0.5*$omega)
let total_n = imag(i(vsumn))/(0.5*$omega)
let unit_ff = imag(-i(vunit))/$omega*1e15
set total_p = "$&total_p"
set total_n = "$&total_n"
set unit_ff = "$&unit_ff"
alter vsump ac = 0
alter vsumn ac = 0

* Cs of x4: phi1, inputs driven apart into the held summing nodes
alter vp1e dc = $&high
alter vp1eb dc = 0
alter vp1 dc = $&high
alter vp1b dc = 0
alter vp1x dc = $&high
alter vp1xb dc = 0
alter vp2 dc = 0
alter vp2b dc = $&high
alter vp2x dc = 0
alter vp2xb dc = $&high
alter vinp ac = 0.5
alter vinn ac = -0.5
ac lin 1 $frequency $frequency
let sample_p = imag(i(vsump))/(0.5*$omega)
let sample_n = imag(-i(vsumn))/(0.5*$omega)
set sample_p = "$&sample_p"
set sample_n = "$&sample_n"
alter vinp ac = 0
alter vinn ac = 0

* Cf of x4: phi2, outputs driven apart
alter vp1e dc = 0
alter vp1eb dc = $&high
alter vp1 dc = 0
alter vp1b dc = $&high
alter vp1x dc = 0
alter vp1xb dc = $&high
alter vp2 dc = $&high
alter vp2b dc = 0
alter vp2x dc = $&high
alter vp2xb dc = 0
alter voutp ac = 0.5
alter voutn ac = -0.5
ac lin 1 $frequency $frequency
let feedback_p = imag(i(vsump))/(0.5*$omega)
let feedback_n = imag(-i(vsumn))/(0.5*$omega)
set feedback_p = "$&feedback_p"
set feedback_n = "$&feedback_n"
alter voutp ac = 0
alter voutn ac = 0

* the summing-node load is what is left beside Cs and Cf as drawn; the ten
* units as extracted are printed against ten lone kit units
let units_p_ff = ($sample_p + $feedback_p)*1e15
let units_n_ff = ($sample_n + $feedback_n)*1e15
let sum_cap_p_ff = $total_p*1e15 - units_p_ff
let sum_cap_n_ff = $total_n*1e15 - units_n_ff
let sum_cap_ff = (sum_cap_p_ff + sum_cap_n_ff + abs(sum_cap_p_ff - sum_cap_n_ff))/2
let sum_cap_difference_ff = sum_cap_p_ff - sum_cap_n_ff
let kit_units_ff = 10*$unit_ff
let ratio_x4 = ($sample_p + $sample_n)/($feedback_p + $feedback_n)
print kit_units_ff units_p_ff units_n_ff sum_cap_p_ff sum_cap_n_ff sum_cap_ff sum_cap_difference_ff ratio_x4

* x1: g1 high and the cx phases low, so cx joins cf
alter vg1 dc = $&high
alter vg1b dc = 0
alter vp2x dc = 0
alter vp2xb dc = $&high
alter vp1e dc = $&high
alter vp1eb dc = 0
alter vp1 dc = $&high
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&high
alter vinp ac = 0.5
alter vinn ac = -0.5
ac lin 1 $frequency $frequency
let sample = imag(i(vsump) - i(vsumn))
set sample_x1 = "$&sample"
alter vinp ac = 0
alter vinn ac = 0
alter vp1e dc = 0
alter vp1eb dc = $&high
alter vp1 dc = 0
alter vp1b dc = $&high
alter vp2 dc = $&high
alter vp2b dc = 0
alter voutp ac = 0.5
alter voutn ac = -0.5
ac lin 1 $frequency $frequency
let ratio_x1 = $sample_x1/imag(i(vsump) - i(vsumn))
print ratio_x1
.endc

.end
