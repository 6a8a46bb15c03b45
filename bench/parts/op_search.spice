* Operating point of the held phi2 phase at the differential output $level.
* This file is included inside a .control block, where signoff reads it in
* place, because ngspice has no procedures. It needs xdut as sespa_loops or
* sespa_loops_leaves and the probe offsets from ac_setup.spice, carries
* $input_x, $input_span and $cm_x from one call to the next, and sets
* $settled.
*
* The cmfb charges its refresh capacitors to vnsnk - vcm in phi1 and shares
* them with the sense capacitors in phi2, so in steady state vcmctl sits as
* far above vnsnk as the output common mode sits above vcm. The common-mode
* search holds that balance instead of forcing the common mode to vcm.
*
* Near the end levels each search moves the other by tens of millivolts, so
* they alternate until both hold. Both are Illinois searches from a bracket
* around the last result, widened once when it holds no root.

set settled = 0
repeat 8

  * ota input offset for the output level within 0.3 mV
  set found = 0
  set span = $input_span
  repeat 2
    let bound = $input_x - $span
    set xa = "$&bound"
    let bound = $input_x + $span
    set xb = "$&bound"
    let half = $xa/2
    alter @v.xdut.vdmp[dc] = $input_offset_p + half
    alter @v.xdut.vdmn[dc] = $input_offset_n - half
    op
    let error = v(voutp) - v(voutn) - $level
    set fa = "$&error"
    let half = $xb/2
    alter @v.xdut.vdmp[dc] = $input_offset_p + half
    alter @v.xdut.vdmn[dc] = $input_offset_n - half
    op
    let error = v(voutp) - v(voutn) - $level
    set fb = "$&error"
    let bracket = ($fa)*($fb)
    if bracket lt 0
      break
    end
    set input_x = 0
    set span = 0.02
  end
  set side = 0
  set x = $xb
  set f = $fb
  let bracket = ($fa)*($fb)
  if bracket lt 0
    repeat 20
      destroy all
      let next = ($xa*($fb) - $xb*($fa))/(($fb) - ($fa))
      set x = "$&next"
      let half = next/2
      alter @v.xdut.vdmp[dc] = $input_offset_p + half
      alter @v.xdut.vdmn[dc] = $input_offset_n - half
      op
      let error = v(voutp) - v(voutn) - $level
      set f = "$&error"
      if abs(error) lt 0.3e-3
        set found = 1
        break
      end
      let same = ($f)*($fb)
      if same gt 0
        set xb = $x
        set fb = $f
        if $side = 1
          let scaled = ($fa)/2
          set fa = "$&scaled"
        end
        set side = 1
      else
        set xa = $x
        set fa = $f
        if $side = 2
          let scaled = ($fb)/2
          set fb = "$&scaled"
        end
        set side = 2
      end
    end
  end
  if $found = 0
    break
  end
  set input_x = $x
  set input_span = 2e-5

  * vcmctl offset for the balance of the cmfb within 0.5 mV
  set cm_found = 0
  set cm_span = 0.02
  repeat 2
    let bound = $cm_x - $cm_span
    set cm_xa = "$&bound"
    let bound = $cm_x + $cm_span
    set cm_xb = "$&bound"
    alter @v.xdut.vcm1[dc] = $cm_xa
    op
    let balance = (v(voutp) + v(voutn))/2 - v(vcm) - v(xdut.vcmctl) + v(xdut.vnsnk)
    set cm_fa = "$&balance"
    alter @v.xdut.vcm1[dc] = $cm_xb
    op
    let balance = (v(voutp) + v(voutn))/2 - v(vcm) - v(xdut.vcmctl) + v(xdut.vnsnk)
    set cm_fb = "$&balance"
    let bracket = ($cm_fa)*($cm_fb)
    if bracket lt 0
      break
    end
    set cm_x = 0
    set cm_span = 0.5
  end
  set cm_side = 0
  set cm_f = $cm_fb
  let bracket = ($cm_fa)*($cm_fb)
  if bracket lt 0
    repeat 20
      destroy all
      let next = ($cm_xa*($cm_fb) - $cm_xb*($cm_fa))/(($cm_fb) - ($cm_fa))
      set cm_x = "$&next"
      alter @v.xdut.vcm1[dc] = $cm_x
      op
      let balance = (v(voutp) + v(voutn))/2 - v(vcm) - v(xdut.vcmctl) + v(xdut.vnsnk)
      set cm_f = "$&balance"
      if abs(balance) lt 0.5e-3
        set cm_found = 1
        break
      end
      let same = ($cm_f)*($cm_fb)
      if same gt 0
        set cm_xb = $cm_x
        set cm_fb = $cm_f
        if $cm_side = 1
          let scaled = ($cm_fa)/2
          set cm_fa = "$&scaled"
        end
        set cm_side = 1
      else
        set cm_xa = $cm_x
        set cm_fa = $cm_f
        if $cm_side = 2
          let scaled = ($cm_fb)/2
          set cm_fb = "$&scaled"
        end
        set cm_side = 2
      end
    end
  end
  if $cm_found = 0
    break
  end

  * both must still hold after the last common-mode step
  let error = v(voutp) - v(voutn) - $level
  let balance = (v(voutp) + v(voutn))/2 - v(vcm) - v(xdut.vcmctl) + v(xdut.vnsnk)
  if abs(error) lt 1e-3
    if abs(balance) lt 1e-3
      set settled = 1
      break
    end
  end
end
