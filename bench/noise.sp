sespa ota input noise at 1 MHz, x4 range, amplifying phase
.param range4=1
.include spice/sespa.spice
.include bench/parts/sespa_probed.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

* circuit temperature as a node, for kT
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
if $cm_found = 1

* input referred at the ota inputs, through the p-side probe
alter @v.xdut.xcore.vdmp[acmag] = 1
let celsius = v(temperature)
set temperature = "$&celsius"
noise v(voutp,voutn) v.xdut.xcore.vdmp lin 1 1meg 1meg 1
let density = inoise_spectrum
let input_1mhz_nv = density*1e9

* share of each ota device, input referred
let gain = onoise_spectrum/inoise_spectrum
foreach device xm1a xm1b xm2a xm2b xmnp xmnn
  let share = onoise.m.xdut.xcore.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt/gain*1e9
  echo "noise of ota $device: $&share nV/rtHz"
end
foreach device xmt xmkp xmkn xmfp xmfn
  let share = onoise.m.xdut.xcore.xota.{$device}.msky130_fd_pr__nfet_01v8/gain*1e9
  echo "noise of ota $device: $&share nV/rtHz"
end
foreach device xmsp xmsn
  let share = onoise.m.xdut.xcore.xota.{$device}.msky130_fd_pr__pfet_01v8/gain*1e9
  echo "noise of ota $device: $&share nV/rtHz"
end
foreach device xmcp xmcn
  let share = onoise.m.xdut.xcore.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
  echo "noise of ota $device: $&share nV/rtHz"
end
foreach device xm2 xm3
  let share = onoise.m.xdut.xcore.xboostn.{$device}.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
  echo "noise of ncas booster $device: $&share nV/rtHz"
  let share = onoise.m.xdut.xcore.xboostp.{$device}.msky130_fd_pr__nfet_01v8_lvt/gain*1e9
  echo "noise of pcas booster $device: $&share nV/rtHz"
end
set density_value = "$&density"

* integrated output noise of the amplifying phase
noise v(voutp,voutn) v.xdut.xcore.vdmp dec 20 1k 10g
echo "celsius density output_rms" > noise.txt
echo "$temperature $density_value $&onoise_total" >> noise.txt
end
.endc
.end
