sespa booster loops, folding pole and x1 bandwidth, amplifying phase
.param range4=0
.include spice/sespa.spice
.include bench/parts/sespa_probed.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

* ac short of the outputs for the folding pole, idle until altered
vshortp voutp shortp 0
vshortn voutn shortn 0
cshortp shortp 0 1e-18
cshortn shortn 0 1e-18

.control
if $cm_found = 1
set sweep = "dec 40 1k 10g"

* x1 differential loop, for the closed-loop bandwidth
alter @v.xdut.xcore.vdmp[acmag] = 1
alter @v.xdut.xcore.vdmn[acmag] = -1
ac $sweep
set plot_voltage = "$curplot"
alter @v.xdut.xcore.vdmp[acmag] = 0
alter @v.xdut.xcore.vdmn[acmag] = 0
alter @i.xdut.xcore.idmp[acmag] = 1
alter @i.xdut.xcore.idmn[acmag] = -1
ac $sweep
alter @i.xdut.xcore.idmp[acmag] = 0
alter @i.xdut.xcore.idmn[acmag] = 0
let vx1 = ({$plot_voltage}.v(xdut.xcore.inp_o) - {$plot_voltage}.v(xdut.xcore.inn_o))/2
let ix1 = ({$plot_voltage}.i(v.xdut.xcore.vdmp) - {$plot_voltage}.i(v.xdut.xcore.vdmn))/2
let vx2 = (v(xdut.xcore.inp_o) - v(xdut.xcore.inn_o))/2
let ix2 = (i(v.xdut.xcore.vdmp) - i(v.xdut.xcore.vdmn))/2
let loopgain = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let closed_db = db(loopgain/(1 + loopgain))
let closed_ref = closed_db[0] - 3
meas ac bandwidth_x1 when closed_db=closed_ref fall=1
set bandwidth = "$&bandwidth_x1"

* booster loops: ncas then pcas, differential then common mode
set worst_pm = 180
foreach index 1 2
  if $index = 1
    set booster = bn
    set gate = gnp_o
  else
    set booster = bp
    set gate = gcp_o
  end
  foreach mode -1 1
    alter @v.xdut.xcore.v{$booster}p[acmag] = 1
    alter @v.xdut.xcore.v{$booster}n[acmag] = $mode
    ac $sweep
    set plot_voltage = "$curplot"
    alter @v.xdut.xcore.v{$booster}p[acmag] = 0
    alter @v.xdut.xcore.v{$booster}n[acmag] = 0
    alter @i.xdut.xcore.i{$booster}p[acmag] = 1
    alter @i.xdut.xcore.i{$booster}n[acmag] = $mode
    ac $sweep
    alter @i.xdut.xcore.i{$booster}p[acmag] = 0
    alter @i.xdut.xcore.i{$booster}n[acmag] = 0
    let vx1 = {$plot_voltage}.v(xdut.xcore.{$gate})
    let vx2 = v(xdut.xcore.{$gate})
    let ix1 = {$plot_voltage}.i(v.xdut.xcore.v{$booster}p)
    let ix2 = i(v.xdut.xcore.v{$booster}p)
    let loopgain = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
    let gain_db = db(loopgain)
    let phase_deg = 180/pi*cph(loopgain)
    let peak_db = vecmax(gain_db)
    if peak_db gt 0
      meas ac booster_crossover when gain_db=0 fall=last
      meas ac booster_phase find phase_deg when gain_db=0 fall=last
      let margin = 180 + booster_phase
      let low_db = gain_db[0]
      echo "booster $booster mode $mode: loop gain at 1 kHz $&low_db dB, crossover $&booster_crossover Hz, margin $&margin deg"
      if margin lt $worst_pm
        set worst_pm = "$&margin"
      end
    else
      echo "booster $booster mode $mode: loop gain below 0 dB at every frequency, peak $&peak_db dB"
    end
    if $mode = -1
      set ugf_$booster = "$&booster_crossover"
    end
  end
end
echo "pm_deg = $worst_pm"

* folding pole, cascode gates at ac ground and outputs shorted
alter cshortp = 1
alter cshortn = 1
alter @i.xdut.xcore.ifnp[acmag] = 1
alter @i.xdut.xcore.ifnn[acmag] = -1
alter c.xdut.xcore.chp = 1
alter c.xdut.xcore.chn = 1
ac $sweep
let current_db = db((i(vshortp) - i(vshortn))/2)
let pole_ref = current_db[0] - 3
meas ac folding_pole when current_db=pole_ref fall=1
set pole = "$&folding_pole"

* the same with the booster running, for its peaking
alter c.xdut.xcore.chp = 1e-18
alter c.xdut.xcore.chn = 1e-18
ac $sweep
let current_db = db((i(vshortp) - i(vshortn))/2)
let peak = vecmax(current_db) - current_db[0]
echo "folding pole $pole Hz with the gates held, peaking $&peak dB with the booster running"

let lower_ugf = $ugf_bn
let higher_ugf = $ugf_bp
if $ugf_bp lt $ugf_bn
  let lower_ugf = $ugf_bp
  let higher_ugf = $ugf_bn
end
let ugf_over_bandwidth = lower_ugf/$bandwidth
let folding_pole_over_ugf = $pole/higher_ugf
echo "booster ugf $ugf_bn Hz (ncas) and $ugf_bp Hz (pcas), x1 closed-loop bandwidth $bandwidth Hz"
echo "ugf_over_bandwidth = $&ugf_over_bandwidth"
echo "folding_pole_over_ugf = $&folding_pole_over_ugf"
end
.endc
.end
