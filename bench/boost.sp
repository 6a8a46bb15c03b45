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
set wr_singlescale
set wr_vecnames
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
wrdata loop_x1.txt vx1 ix1 vx2 ix2

* booster loops at the cascode gates, differential (-1) and common mode (1)
foreach index 1 2
  if $index = 1
    set booster = bn
    set gate = gnp_o
    set name = ncas
  else
    set booster = bp
    set gate = gcp_o
    set name = pcas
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
    if $mode = -1
      wrdata {$name}_differential.txt vx1 ix1 vx2 ix2
    else
      wrdata {$name}_common.txt vx1 ix1 vx2 ix2
    end
  end
end

* folding pole, cascode gates at ac ground and outputs shorted
alter cshortp = 1
alter cshortn = 1
alter @i.xdut.xcore.ifnp[acmag] = 1
alter @i.xdut.xcore.ifnn[acmag] = -1
alter c.xdut.xcore.chp = 1
alter c.xdut.xcore.chn = 1
ac $sweep
let iout = (i(vshortp) - i(vshortn))/2
wrdata fold_held.txt iout

* the same with the boosters running, for the peaking
alter c.xdut.xcore.chp = 1e-18
alter c.xdut.xcore.chn = 1e-18
ac $sweep
let iout = (i(vshortp) - i(vshortn))/2
wrdata fold_running.txt iout
end
.endc
.end
