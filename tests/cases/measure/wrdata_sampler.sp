wrdata sampler with known samples and supply current
* an ideal sampler amplifies ind by 4 in phi2 through a 20 ns RC and draws 1 mA from vdd

vsupply vdd 0 dc 1.8
rload vdd 0 1.8k

vphi1 phi1 0 pulse(0 1.8 1n 0.5n 0.5n 97n 200n)
vphi2 phi2 0 pulse(0 1.8 101n 0.5n 0.5n 97n 200n)
vgain gain4 0 dc 1.8
vearly p1e 0 pulse(0 1.8 1n 0.5n 0.5n 96n 200n)

vinp vinp 0 dc 0.95
vinn vinn 0 dc 0.85

btarget target 0 v = v(phi2) > 0.9 ? 4 * (v(vinp) - v(vinn)) : 0
rout target voutp 2k
cout voutp 0 10p
vbase voutn 0 dc 0

.control
set num_threads=1
tran 0.1n 1.25u
let ind = v(vinp) - v(vinn)
let outd = v(voutp) - v(voutn)
let phi1p = v(phi1)
let phi2p = v(phi2)
let g4 = v(gain4)
let supply = v(vdd)
let p1e = v(p1e)
let ivdd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ind outd phi1p phi2p g4 supply p1e ivdd
.endc
.end
