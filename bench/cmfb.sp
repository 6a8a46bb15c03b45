sespa common-mode loop gain, amplifying phase
.param range4=1
.include spice/sespa.spice
.include bench/parts/sespa_probed.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

.control
if $cm_found = 1

* tian probe between the cmfb and the sink gates
alter @v.xdut.xcore.vcm1[acmag] = 1
ac dec 40 100 10g
set plot_voltage = "$curplot"
alter @v.xdut.xcore.vcm1[acmag] = 0
alter @i.xdut.xcore.icm1[acmag] = 1
ac dec 40 100 10g
let vx1 = {$plot_voltage}.v(xdut.xcore.vcmfb_o)
let ix1 = {$plot_voltage}.i(v.xdut.xcore.vcm1)
let vx2 = v(xdut.xcore.vcmfb_o)
let ix2 = i(v.xdut.xcore.vcm1)
let loopgain = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac cm_crossover when gain_db=0 fall=1
meas ac cm_phase find phase_deg when gain_db=0 fall=1
let pm_deg = 180 + cm_phase
let dc_loop_db = gain_db[0]
echo "common-mode loop gain at 100 Hz $&dc_loop_db dB, crossover $&cm_crossover Hz"
echo "pm_deg = $&pm_deg"
end
.endc
.end
