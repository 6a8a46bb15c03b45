sespa ota input noise at 1 MHz and the noise of one sample, x4 range
.param range4=1
.include spice/sespa_core.spice
.include bench/parts/sespa_loops.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd 0 sespa_loops

.csparam supply_level={vdd}

* circuit temperature as a node, for kT
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
if $op_found = 1

* input referred at the core inputs, through the p-side probe
alter @v.xdut.vdmp[acmag] = 1
let celsius = v(temperature)
set temperature = "$&celsius"
noise v(voutp,voutn) v.xdut.vdmp lin 1 1meg 1meg 1
let density = inoise_spectrum
set density_value = "$&density"
print all > noise_devices.txt

* integrated output noise of the amplifying phase
noise v(voutp,voutn) v.xdut.vdmp dec 20 1k 10g
set amplifying_value = "$&onoise_total"

* The same in the reset phase, where the ota's noise current crosses the
* output-reset switches (gm R) and Cf keeps what is there when p1e falls.
* The core inputs go back to the summing nodes, which the reset now drives.
alter vphi1 dc = $&supply_level
alter vphi2 dc = 0
alter @v.xdut.vdmp[dc] = 0
alter @v.xdut.vdmn[dc] = 0
op
let difference = v(voutp) - v(voutn)
let common = (v(voutp) + v(voutn))/2 - v(vcm)
echo "reset phase: output difference $&difference V, common mode $&common V from vcm"
noise v(voutp,voutn) v.xdut.vdmp dec 20 1k 10g
echo "celsius density output_rms reset_rms" > noise.txt
echo "$temperature $density_value $amplifying_value $&onoise_total" >> noise.txt
end
.endc
.end
