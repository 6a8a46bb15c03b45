* Operating point of the held phi2 phase at the differential output $level.
* This file is included inside a .control block, where signoff reads it in
* place, because ngspice has no procedures. It needs the servos of
* ac_setup.spice (or of the core bench): vlevel sets the output level, and
* the servos hold it and the cmfb balance in one dc solution. It sets
* $settled, $f (output error) and $cm_f (cmfb balance).

alter vlevel dc = $level
op
let error = v(voutp) - v(voutn) - $level
let balance = (v(voutp) + v(voutn))/2 - v(vcm) - v(xdut.vcmctl) + v(xdut.vnsnk)
set f = "$&error"
set cm_f = "$&balance"
set settled = 0
if abs(error) lt 0.3e-3
  if abs(balance) lt 0.5e-3
    set settled = 1
  end
end
