.param clock_period=200n clock_phase=97n clock_edge=0.5n clock_rsource=100

.subckt sespa_clocks phi1 phi2 supply vss hold_cycle=0 hold_periods=0

* Phi1 starts high, so the operating point is found in the reset phase.
vtrain1 train1 vss pulse(1 0 {clock_phase-clock_edge} {clock_edge} {clock_edge}
+ {clock_period-clock_phase} {clock_period})
vtrain2 train2 vss pulse(0 1 {clock_period/2} {clock_edge} {clock_edge}
+ {clock_phase-2*clock_edge} {clock_period})

* Stretches the phi2 phase of period hold_cycle by hold_periods whole periods
* and drops the phi1 phases inside it, which keeps later edges on the grid.
vhold hold vss pulse(0 1 {hold_cycle*clock_period+clock_period/2+clock_edge} {clock_edge} {clock_edge}
+ {hold_periods*clock_period+clock_phase-5*clock_edge} {1})

* drivers follow the supply, also while it ramps
bphi1 drive1 vss v = v(supply,vss) * v(train1,vss) * (1 - v(hold,vss))
bphi2 drive2 vss v = v(supply,vss) * (1 - (1 - v(train2,vss)) * (1 - v(hold,vss)))
rphi1 drive1 phi1 {clock_rsource}
rphi2 drive2 phi2 {clock_rsource}

.ends sespa_clocks
