* The transient starts from the cmfb level at which the ota's own common mode
* equals vcm at this corner and sample. At t = 0 the clocks are in phi1, the
* outputs are reset to vcm and the summing nodes to vcmi, as in the amplifying
* phase, so the common-mode current of the ota shows as the drop across the
* output-reset switches. The search reads the initial operating point of a
* short transient, in which .ic fixes the cmfb node, and finds the level at
* which that drop vanishes. Each step must reload the circuit for .ic.
.param vcmfb_start=0.76
.ic v(xdut.vcmfb)={vcmfb_start}

.control
set num_threads=1
set start_found = 0
set start_xa = 0.3
set start_xb = 1.3
alterparam vcmfb_start = $start_xa
reset
tran 10p 20p
let error = (v(voutp)[0] + v(voutn)[0])/2 - v(vcm)[0]
set start_fa = "$&error"
alterparam vcmfb_start = $start_xb
reset
tran 10p 20p
let error = (v(voutp)[0] + v(voutn)[0])/2 - v(vcm)[0]
set start_fb = "$&error"
set start_x = $start_xb
set start_f = $start_fb
set start_side = 0
let bracket = ($start_fa)*($start_fb)
if bracket lt 0
  repeat 30
    destroy all
    let next = ($start_xa*($start_fb) - $start_xb*($start_fa))/(($start_fb) - ($start_fa))
    set start_x = "$&next"
    alterparam vcmfb_start = $start_x
    reset
    tran 10p 20p
    let error = (v(voutp)[0] + v(voutn)[0])/2 - v(vcm)[0]
    set start_f = "$&error"
    let width = abs($start_xb - $start_xa)
    if abs(error) lt 1e-6
      set start_found = 1
      break
    end
    if width lt 1e-4
      set start_found = 1
      break
    end
    let same = ($start_f)*($start_fb)
    if same gt 0
      set start_xb = $start_x
      set start_fb = $start_f
      if $start_side = 1
        let scaled = ($start_fa)/2
        set start_fa = "$&scaled"
      end
      set start_side = 1
    else
      set start_xa = $start_x
      set start_fa = $start_f
      if $start_side = 2
        let scaled = ($start_fb)/2
        set start_fb = "$&scaled"
      end
      set start_side = 2
    end
  end
end
if $start_found = 1
  echo "operating point: cmfb level $start_x V, drop across the output reset $start_f V"
else
  echo "operating point search failed: cmfb level $start_x V, drop across the output reset $start_f V"
end
.endc
