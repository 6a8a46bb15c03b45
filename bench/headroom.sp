sespa device headroom at the output extremes and mid-scale, x4 range, amplifying phase
.param range4=1
.include bench/parts/sespa_leaves.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

* Device probes need the leaf schematics, so this bench never runs on the
* drawn leaves.
xdut vinp vinn voutp voutn vcm phi1 phi2 gain4 ibias sump sumn vcmfb vdd 0 sespa_loops_leaves

.control
if $op_found = 1
echo "level device id vds vdsat" > headroom.txt

foreach level -0.8 0.8 0
  .include bench/parts/op_level.spice
  if $settled = 0
    echo "level not held at $level V: output error $f V, cmfb balance $cm_f V"
    break
  end
  let common = (v(voutp) + v(voutn))/2 - v(vcm)
  echo "level $level V: common-mode error $&common V, gcp $&v(xdut.xcore.gcp) V, gnp $&v(xdut.xcore.gnp) V"

  * Every ota, booster and bias device, by block and model. ngspice gives the
  * bsim4 vds, vdsat and id in the device's own sense, positive for a pmos
  * that conducts from source to drain.
  foreach group 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $group = 1
      set block = xcore.xota
      set model = nfet_01v8_lvt
      set devices = ( xm1a xm1b xm2a xm2b xmnp xmnn )
    end
    if $group = 2
      set block = xcore.xota
      set model = nfet_01v8
      set devices = ( xmt xmkp xmkn xmfp xmfn )
    end
    if $group = 3
      set block = xcore.xota
      set model = pfet_01v8
      set devices = ( xmsp xmsn )
    end
    if $group = 4
      set block = xcore.xota
      set model = pfet_01v8_lvt
      set devices = ( xmcp xmcn )
    end
    if $group = 5
      set block = xcore.xboostn
      set model = pfet_01v8
      set devices = ( xm1 xm8 xm9 xm16 xm17 )
    end
    if $group = 6
      set block = xcore.xboostn
      set model = pfet_01v8_lvt
      set devices = ( xm2 xm3 )
    end
    if $group = 7
      set block = xcore.xboostn
      set model = nfet_01v8
      set devices = ( xm4 xm5 xm14 xm15 )
    end
    if $group = 8
      set block = xcore.xboostn
      set model = nfet_01v8_lvt
      set devices = ( xm6 xm7 xm10 xm11 xm12 xm13 )
    end
    if $group = 9
      set block = xcore.xboostp
      set model = nfet_01v8
      set devices = ( xm1 xm8 xm9 xm16 xm17 )
    end
    if $group = 10
      set block = xcore.xboostp
      set model = nfet_01v8_lvt
      set devices = ( xm2 xm3 )
    end
    if $group = 11
      set block = xcore.xboostp
      set model = pfet_01v8
      set devices = ( xm4 xm5 xm14 xm15 )
    end
    if $group = 12
      set block = xcore.xboostp
      set model = pfet_01v8_lvt
      set devices = ( xm6 xm7 xm10 xm11 xm12 xm13 )
    end
    if $group = 13
      set block = xbias
      set model = nfet_01v8
      set devices = ( xmi1 xmn1 xmn3 xmk1 xmk2 xmt1 )
    end
    if $group = 14
      set block = xbias
      set model = pfet_01v8
      set devices = ( xmp2 xmp4 xmp6 xmp8 xmp10 )
    end
    if $group = 15
      set block = xbias
      set model = nfet_01v8_lvt
      set devices = ( xmi2 xmn2 xmn4 xmk3 xmc1 xmt2 )
    end
    if $group = 16
      set block = xbias
      set model = pfet_01v8_lvt
      set devices = ( xmp1 xmp3 xmp5 xmp7 xmp9 xmp11 )
    end
    foreach device $devices
      let id = @m.xdut.{$block}.{$device}.msky130_fd_pr__{$model}[id]
      let vds = @m.xdut.{$block}.{$device}.msky130_fd_pr__{$model}[vds]
      let vdsat = @m.xdut.{$block}.{$device}.msky130_fd_pr__{$model}[vdsat]
      echo "$level {$block}.{$device} $&id $&vds $&vdsat" >> headroom.txt
    end
  end
end

end
.endc
.end
