sespa differential loop gain, x1 range, amplifying phase
.param range4=0
.include spice/sespa.spice
.include bench/parts/sespa_probed.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

.control
if $cm_found = 1
set wr_singlescale
set wr_vecnames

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
wrdata loop_x1.txt vx1 ix1 vx2 ix2
end
.endc
.end
