sespa differential loop gain, x1 range, amplifying phase
.param range4=0
.include spice/sespa.spice
.include bench/parts/sespa_probed.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

.control
if $cm_found = 1

* tian probe at the ota inputs, differential injection
alter @v.xdut.xcore.vdmp[acmag] = 1
alter @v.xdut.xcore.vdmn[acmag] = -1
ac dec 40 100 10g
set plot_voltage = "$curplot"
alter @v.xdut.xcore.vdmp[acmag] = 0
alter @v.xdut.xcore.vdmn[acmag] = 0
alter @i.xdut.xcore.idmp[acmag] = 1
alter @i.xdut.xcore.idmn[acmag] = -1
ac dec 40 100 10g
let vx1 = ({$plot_voltage}.v(xdut.xcore.inp_o) - {$plot_voltage}.v(xdut.xcore.inn_o))/2
let ix1 = ({$plot_voltage}.i(v.xdut.xcore.vdmp) - {$plot_voltage}.i(v.xdut.xcore.vdmn))/2
let vx2 = (v(xdut.xcore.inp_o) - v(xdut.xcore.inn_o))/2
let ix2 = (i(v.xdut.xcore.vdmp) - i(v.xdut.xcore.vdmn))/2
let loopgain = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg when gain_db=0 fall=1
let pm_x1_deg = 180 + phase_at_crossover
let dc_loop_db = gain_db[0]
echo "loop gain at 100 Hz $&dc_loop_db dB, crossover $&crossover Hz"
echo "pm_x1_deg = $&pm_x1_deg"
end
.endc
.end
