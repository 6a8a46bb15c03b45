sespa booster loops, folding poles and x1 bandwidth, amplifying phase
.param range4=0
.include bench/parts/sespa_leaves.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

* The booster loops can only be broken inside the core, so every figure of
* this bench comes from the leaf schematics, the x1 bandwidth included.
xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd 0 sespa_loops_leaves

* ac short of the outputs for the folding poles, idle until altered
vshortp voutp shortp 0
vshortn voutn shortn 0
cshortp shortp 0 1e-18
cshortn shortn 0 1e-18

.control
if $op_found = 1
set wr_singlescale
set wr_vecnames
set sweep = "dec 40 1k 10g"

* x1 differential loop, for the closed-loop bandwidth
set loop_file = loop_x1.txt
.include bench/parts/loop_probe.spice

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

* Folding poles with the outputs shorted: the current gain from the pmos
* cascode sources (fnp, fnn) and from the nmos cascode sources (snp, snn) to
* the outputs, each with its cascode gates at ac ground, then with the
* boosters running for the peaking.
alter cshortp = 1
alter cshortn = 1
foreach index 1 2
  if $index = 1
    set node = f
    set hold = h
    set name = pmos
  else
    set node = s
    set hold = n
    set name = nmos
  end
  alter @i.xdut.xcore.i{$node}np[acmag] = 1
  alter @i.xdut.xcore.i{$node}nn[acmag] = -1
  alter c.xdut.xcore.c{$hold}p = 1
  alter c.xdut.xcore.c{$hold}n = 1
  ac $sweep
  let iout = (i(vshortp) - i(vshortn))/2
  wrdata {$name}_fold_held.txt iout
  alter c.xdut.xcore.c{$hold}p = 1e-18
  alter c.xdut.xcore.c{$hold}n = 1e-18
  ac $sweep
  let iout = (i(vshortp) - i(vshortn))/2
  wrdata {$name}_fold_running.txt iout
  alter @i.xdut.xcore.i{$node}np[acmag] = 0
  alter @i.xdut.xcore.i{$node}nn[acmag] = 0
end
end
.endc
.end
