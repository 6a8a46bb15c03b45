sespa open-loop gain over the output range and x4 loop gain, for the terms of the real-number model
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

* x4 loop at mid-scale, where ac_setup.spice leaves the operating point
set sweep = "dec 10 100 1g"
set loop_file = loop_x4.txt
.include bench/parts/loop_probe.spice

* every other level of dcgain, which is enough for the gain polynomial
set gain_levels = ( -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 )
.include bench/parts/gain_levels.spice
end
.endc
.end
