sespa differential loop gain, x1 range, amplifying phase
.param range4=0
.include spice/sespa_core.spice
.include bench/parts/sespa_loops.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd 0 sespa_loops

.control
if $op_found = 1
set wr_singlescale
set wr_vecnames

* tian probe at the core inputs, differential injection
alter @v.xdut.vdmp[acmag] = 1
alter @v.xdut.vdmn[acmag] = -1
ac dec 40 100 10g
set plot_voltage = "$curplot"
alter @v.xdut.vdmp[acmag] = 0
alter @v.xdut.vdmn[acmag] = 0
alter @i.xdut.idmp[acmag] = 1
alter @i.xdut.idmn[acmag] = -1
ac dec 40 100 10g
let vx1 = ({$plot_voltage}.v(xdut.inp) - {$plot_voltage}.v(xdut.inn))/2
let ix1 = ({$plot_voltage}.i(v.xdut.vdmp) - {$plot_voltage}.i(v.xdut.vdmn))/2
let vx2 = (v(xdut.inp) - v(xdut.inn))/2
let ix2 = (i(v.xdut.vdmp) - i(v.xdut.vdmn))/2
wrdata loop_x1.txt vx1 ix1 vx2 ix2
end
.endc
.end
