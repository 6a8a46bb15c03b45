sespa_core open-loop dc gain at the output extremes and mid-scale
.include bench/parts/sespa_core_held.spice

vsupply vdd 0 {vdd}
iref vdd ibias dc 20u
vcmsrc vcm 0 0.85

* phases held in phi2 through the clock drivers' resistance
vp1 p1_drive 0 0
vp1b p1b_drive 0 {vdd}
vp2 p2_drive 0 {vdd}
vp2b p2b_drive 0 0
rp1 p1_drive p1 100
rp1b p1b_drive p1b 100
rp2 p2_drive p2 100
rp2b p2b_drive p2b 100

* adc sampling capacitors, 1.5 pF per side
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* DC servos, as in the assembly benches (bench/parts/ac_setup.spice): the
* inputs sit at the reset level plus and minus half the correction that
* brings the differential output to vlevel, and the cmfb output, which has no
* dc path in this phase, holds the balance of the switched-capacitor cmfb.
* Each is filtered by 1 TOhm and 1 mF (1e9 s), so it does nothing at 100 Hz.
vlevel level 0 0
vinput input_level 0 0.9
bdiff diff_servo 0 v = 0.05*tanh(2000*(v(voutp) - v(voutn) - v(level)))
rdiff diff_servo diff_slow 1t
cdiff diff_slow 0 1m
binputp inputp_drive 0 v = v(input_level) - v(diff_slow)/2
binputn inputn_drive 0 v = v(input_level) + v(diff_slow)/2
rinputp inputp_drive inputp 100
rinputn inputn_drive inputn 100
bcm cm_servo 0 v = 0.3*tanh(((v(voutp) + v(voutn))/2 - v(vcm))/0.3)
rcm cm_servo cm_slow 1t
ccm cm_slow 0 1m
bcmfb vcmfb_drive 0 v = v(xdut.vnsnk) + v(cm_slow)
lcmfb vcmfb_drive vcmfb 1g

xdut inputp inputn voutp voutn vcm ibias vcmfb p1 p1b p2 p2b vdd 0 sespa_core_held

.control
set num_threads=1
op
let level = v(xdut.vcmi)
set reset_level = "$&level"
alter vinput dc = $reset_level
echo "level reached common balance gain_db" > levels.txt

foreach level 0 -0.8 0.8
  .include bench/parts/op_level.spice
  if $settled = 1
    let reached = v(voutp) - v(voutn)
    let common = (v(voutp) + v(voutn))/2 - v(vcm)
    let balance = common - v(xdut.vcmctl) + v(xdut.vnsnk)
    set reached_value = "$&reached"
    set common_value = "$&common"
    set balance_value = "$&balance"

    * incremental gain at 100 Hz
    alter @v.xdut.vdmp[acmag] = 0.5
    alter @v.xdut.vdmn[acmag] = -0.5
    ac lin 1 100 100
    alter @v.xdut.vdmp[acmag] = 0
    alter @v.xdut.vdmn[acmag] = 0
    let gain = (v(voutp) - v(voutn))/(v(xdut.inp) - v(xdut.inn))
    let gain_db = db(gain)
    echo "level $level V: reached $reached_value V, common-mode error $common_value V, gain $&gain_db dB"
    echo "$level $reached_value $common_value $balance_value $&gain_db" >> levels.txt
  else
    echo "level not held at $level V: output error $f V, cmfb balance $cm_f V"
  end
end
.endc
.end
