tian probe on a loaded resistive loop
* amplifier: 10 kOhm input at b, gain -1000 with a 100 kHz pole, 2 kOhm output
rin b 0 10k
e1 inner 0 b 0 -1000
rpole inner pole 1k
cpole pole 0 1.59n
e2 drive 0 pole 0 1
rout drive out 2k

* feedback divider from out to a
rtop out a 9k
rbottom a 0 1k

* probe: series source from a to b, shunt current into b
vprobe b a dc 0 ac 1
iprobe 0 b dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100 1g
set plot_voltage = "$curplot"
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 100 1g
let vx1 = {$plot_voltage}.v(b)
let ix1 = {$plot_voltage}.i(vprobe)
let vx2 = v(b)
let ix2 = i(vprobe)
wrdata loop.txt vx1 ix1 vx2 ix2
.endc
.end
