* The transient starts from the cmfb level at which the output common mode
* equals vcm in the amplifying phase at this corner. The search holds the
* clocks in that phase and reads the initial operating point of a short
* transient, in which .ic fixes the cmfb node and the summing nodes, so each
* step must reload the circuit.
.param vcmfb_start=0.76 summing_start=0.9
.ic v(xdut.xcore.vcmfb)={vcmfb_start} v(xdut.sump)={summing_start} v(xdut.sumn)={summing_start}

.control
set num_threads=1
alterparam clock_static=1
reset
op
let level = v(xdut.vcmi)
set summing_level = "$&level"
alterparam summing_start = $summing_level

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
  repeat 20
    destroy all
    let next = ($start_xa*($start_fb) - $start_xb*($start_fa))/(($start_fb) - ($start_fa))
    set start_x = "$&next"
    alterparam vcmfb_start = $start_x
    reset
    tran 10p 20p
    let error = (v(voutp)[0] + v(voutn)[0])/2 - v(vcm)[0]
    set start_f = "$&error"
    if abs(error) lt 0.5e-3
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
  echo "operating point: cmfb level $start_x V, common-mode error $start_f V, summing nodes $summing_level V"
else
  echo "operating point search failed: cmfb level $start_x V, common-mode error $start_f V"
end
alterparam clock_static=0
reset
.endc
