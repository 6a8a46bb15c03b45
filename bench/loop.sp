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
set sweep = "dec 40 100 10g"
set loop_file = loop_x1.txt
.include bench/parts/loop_probe.spice
end
.endc
.end
