sespa common-mode loop gain, amplifying phase
.param range4=1
.include spice/sespa_core.spice
.include bench/parts/sespa_loops.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd 0 sespa_loops

.control
if $op_found = 1
set wr_singlescale
set wr_vecnames

* tian probe between the cmfb output and the ota's control
alter @v.xdut.vcm1[acmag] = 1
ac dec 40 100 10g
set plot_voltage = "$curplot"
alter @v.xdut.vcm1[acmag] = 0
alter @i.xdut.icm1[acmag] = 1
ac dec 40 100 10g
let vx1 = {$plot_voltage}.v(xdut.vcmctl)
let ix1 = {$plot_voltage}.i(v.xdut.vcm1)
let vx2 = v(xdut.vcmctl)
let ix2 = i(v.xdut.vcm1)
wrdata loop_cm.txt vx1 ix1 vx2 ix2
end
.endc
.end
