sespa open-loop dc gain over the output range, x4 range, amplifying phase
.param range4=1
.include spice/sespa.spice
.include bench/parts/sespa_probed.spice
.include bench/parts/adc_model.spice
.include bench/parts/ac_setup.spice

.control
if $cm_found = 1
echo "level reached common gain_db" > levels.txt
set input_x = 0
set input_span = 2e-3

foreach level -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8

  * The differential and common-mode searches alternate until both hold.
  * Near the end levels each moves the other by tens of millivolts, and the
  * pair converges by about a factor of four a pass. Both start from the
  * previous level's result.
  set settled = 0
  repeat 8

    * ota input offset for the output level within 1 mV, Illinois search
    * from a bracket around the last result, widened when it holds no root
    set found = 0
    set span = $input_span
    repeat 2
      let bound = $input_x - $span
      set xa = "$&bound"
      let bound = $input_x + $span
      set xb = "$&bound"
      let half = $xa/2
      alter @v.xdut.xcore.vdmp[dc] = $input_offset_p + half
      alter @v.xdut.xcore.vdmn[dc] = $input_offset_n - half
      op
      let error = v(voutp) - v(voutn) - $level
      set fa = "$&error"
      let half = $xb/2
      alter @v.xdut.xcore.vdmp[dc] = $input_offset_p + half
      alter @v.xdut.xcore.vdmn[dc] = $input_offset_n - half
      op
      let error = v(voutp) - v(voutn) - $level
      set fb = "$&error"
      let bracket = ($fa)*($fb)
      if bracket lt 0
        break
      end
      set input_x = 0
      set span = 2e-3
    end
    set side = 0
    set x = $xb
    repeat 20
      destroy all
      let next = ($xa*($fb) - $xb*($fa))/(($fb) - ($fa))
      set x = "$&next"
      let half = next/2
      alter @v.xdut.xcore.vdmp[dc] = $input_offset_p + half
      alter @v.xdut.xcore.vdmn[dc] = $input_offset_n - half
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
    if $found = 1
      set input_x = $x
      set input_span = 2e-5
    end

    * sink-gate offset again, for the common mode at this level
    if $found = 1
      set cm_span = 0.02
      repeat 2
        let bound = $cm_x - $cm_span
        set cm_xa = "$&bound"
        let bound = $cm_x + $cm_span
        set cm_xb = "$&bound"
        alter @v.xdut.xcore.vcm1[dc] = $cm_xa
        op
        let error = (v(voutp) + v(voutn))/2 - v(vcm)
        set cm_fa = "$&error"
        alter @v.xdut.xcore.vcm1[dc] = $cm_xb
        op
        let error = (v(voutp) + v(voutn))/2 - v(vcm)
        set cm_fb = "$&error"
        let bracket = ($cm_fa)*($cm_fb)
        if bracket lt 0
          break
        end
        set cm_x = 0
        set cm_span = 0.5
      end
      set cm_side = 0
      repeat 20
        destroy all
        let next = ($cm_xa*($cm_fb) - $cm_xb*($cm_fa))/(($cm_fb) - ($cm_fa))
        set cm_x = "$&next"
        alter @v.xdut.xcore.vcm1[dc] = $cm_x
        op
        let error = (v(voutp) + v(voutn))/2 - v(vcm)
        set cm_f = "$&error"
        if abs(error) lt 0.5e-3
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
      let error = v(voutp) - v(voutn) - $level
      let common = (v(voutp) + v(voutn))/2 - v(vcm)
      if abs(error) lt 1e-3
        if abs(common) lt 1e-3
          set settled = 1
          break
        end
      end
    end
  end

  if $settled = 1
    let common = (v(voutp) + v(voutn))/2 - v(vcm)
    let reached = v(voutp) - v(voutn)
    set reached_value = "$&reached"
    set common_value = "$&common"
    echo "level $level V: reached $reached_value V with $x V at the ota inputs, common-mode error $common_value V"

    * stack margins at the end levels
    let extreme = abs($level) gt 0.75
    if extreme
      echo "level $level V: gcp $&v(xdut.xcore.gcp_o) V, gnp $&v(xdut.xcore.gnp_o) V"
      let m_sp = abs(@m.xdut.xcore.xota.xmsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmsp.msky130_fd_pr__pfet_01v8[vdsat])
      let m_sn = abs(@m.xdut.xcore.xota.xmsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmsn.msky130_fd_pr__pfet_01v8[vdsat])
      let m_cp = abs(@m.xdut.xcore.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let m_cn = abs(@m.xdut.xcore.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let m_np = @m.xdut.xcore.xota.xmnp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xmnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let m_nn = @m.xdut.xcore.xota.xmnn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xmnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let m_kp = @m.xdut.xcore.xota.xmkp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmkp.msky130_fd_pr__nfet_01v8[vdsat]
      let m_kn = @m.xdut.xcore.xota.xmkn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmkn.msky130_fd_pr__nfet_01v8[vdsat]
      let m_tail = @m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
      let m_bn6 = @m.xdut.xcore.xboostn.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xboostn.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let m_bn8 = abs(@m.xdut.xcore.xboostn.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xboostn.xm8.msky130_fd_pr__pfet_01v8[vdsat])
      let m_bp6 = abs(@m.xdut.xcore.xboostp.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xboostp.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let m_bp8 = @m.xdut.xcore.xboostp.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xboostp.xm8.msky130_fd_pr__nfet_01v8[vdsat]
      echo "level $level V, vds minus vdsat: sources $&m_sp $&m_sn, pmos cascodes $&m_cp $&m_cn, nmos cascodes $&m_np $&m_nn, sinks $&m_kp $&m_kn, tail $&m_tail"
      echo "level $level V, vds minus vdsat of booster outputs: ncas cascode $&m_bn6 load $&m_bn8, pcas cascode $&m_bp6 load $&m_bp8"
    end

    * incremental gain at 100 Hz
    alter @v.xdut.xcore.vdmp[acmag] = 0.5
    alter @v.xdut.xcore.vdmn[acmag] = -0.5
    ac lin 1 100 100
    alter @v.xdut.xcore.vdmp[acmag] = 0
    alter @v.xdut.xcore.vdmn[acmag] = 0
    let gain = (v(voutp) - v(voutn))/(v(xdut.xcore.inp_o) - v(xdut.xcore.inn_o))
    let gain_db = db(gain)
    echo "level $level V: gain $&gain_db dB"
    echo "$level $reached_value $common_value $&gain_db" >> levels.txt
  else
    echo "search failed at level $level V: output error $f V, common-mode error $cm_f V"
  end
end
end
.endc
.end
