sespa open-loop dc gain over the output range, x4 range, amplifying phase
.param range4=1
.include spice/sespa_core.spice
.include bench/parts/sespa_loops.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd 0 sespa_loops

.control
if $op_found = 1
set gain_levels = ( -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 )
.include bench/parts/gain_levels.spice
end
.endc
.end
