* DC servos of the held phi2 phase, for the benches that hold the core open
* loop in DC and read small-signal figures at 100 Hz and above.
*
* Differential: inp_drive and inn_drive, the nodes that feed the core's inp
* and inn, sit at reset minus and plus half the correction that brings the
* differential output to the level node. Loop gain 100 times the ota's, so
* the output error is the input offset over 100; tanh bounds the correction
* to +-50 mV, so a first guess far off cannot pull the inputs to a rail.
*
* Common mode: the cmfb charges its refresh capacitors to vnsnk - vcm in
* phi1 and shares them with the sense capacitors in phi2, so in steady state
* vcmfb sits as far above vnsnk as the output common mode sits above vcm.
* vcmfb_drive holds that balance, bounded to +-0.3 V.
*
* Each servo is filtered by 1 TOhm and 1 mF (1e9 s), so it does nothing at
* 100 Hz and above. The same pole from a 1 kF capacitor spoils the precision
* of the ac solution: the cmfb loop gain then scatters by tens of degrees.

.subckt sespa_dc_servo outp outn vcm vnsnk level reset inp_drive inn_drive vcmfb_drive
bdiff diff_servo 0 v = 0.05*tanh(2000*(v(outp) - v(outn) - v(level)))
rdiff diff_servo diff_slow 1t
cdiff diff_slow 0 1m
binp inp_drive 0 v = v(reset) - v(diff_slow)/2
binn inn_drive 0 v = v(reset) + v(diff_slow)/2
bcm cm_servo 0 v = 0.3*tanh(((v(outp) + v(outn))/2 - v(vcm))/0.3)
rcm cm_servo cm_slow 1t
ccm cm_slow 0 1m
bcmfb vcmfb_drive 0 v = v(vnsnk) + v(cm_slow)
.ends sespa_dc_servo
