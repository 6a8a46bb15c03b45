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

* DC servos (bench/parts/dc_servo.spice): the inputs sit at the reset level
* plus and minus half the correction that brings the differential output to
* vlevel, and the cmfb output, which has no dc path in this phase, holds the
* balance of the switched-capacitor cmfb.
.include bench/parts/dc_servo.spice
vlevel level 0 0
vinput input_level 0 0.9
xservo voutp voutn vcm xdut.vnsnk level input_level inputp_drive inputn_drive vcmfb_drive sespa_dc_servo
rinputp inputp_drive inputp 100
rinputn inputn_drive inputn 100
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
    set reached_value = "$&reached"
    set common_value = "$&common"

    * incremental gain at 100 Hz
    alter @v.xdut.vdmp[acmag] = 0.5
    alter @v.xdut.vdmn[acmag] = -0.5
    ac lin 1 100 100
    alter @v.xdut.vdmp[acmag] = 0
    alter @v.xdut.vdmn[acmag] = 0
    let gain = (v(voutp) - v(voutn))/(v(xdut.inp) - v(xdut.inn))
    let gain_db = db(gain)
    echo "level $level V: reached $reached_value V, common-mode error $common_value V, gain $&gain_db dB"
    echo "$level $reached_value $common_value $cm_f $&gain_db" >> levels.txt
  else
    echo "level not held at $level V: output error $f V, cmfb balance $cm_f V"
  end
end
.endc
.end
