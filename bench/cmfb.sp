sespa common-mode loop gain, amplifying phase
.param range4=1
.include spice/sespa.spice
.include bench/parts/sespa_probed.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

.control
if $cm_found = 1
set wr_singlescale
set wr_vecnames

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
wrdata loop_cm.txt vx1 ix1 vx2 ix2
end
.endc
.end
