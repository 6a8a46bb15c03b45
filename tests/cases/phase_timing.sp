* sespa switch test: timing of sespa_phases, clocks through 100 Ohm with 0.5 ns edges
* filled in by tests/test_switches.py: model library, corner, temperature, vdd and the cell netlists
.lib @LIB@ @CORNER@
.option num_threads=1
.temp @TEMP@
@NETLISTS@
vdd vdd 0 @VDD@
vss vss 0 0
* bench clocks: 200 ns period, 97 ns phases between 50 % points, 3 ns gaps, 0.5 ns edges
vphi1 phi1s 0 pulse(0 @VDD@ 1n 0.5n 0.5n 96.5n 200n)
vphi2 phi2s 0 pulse(0 @VDD@ 101n 0.5n 0.5n 96.5n 200n)
vgain4 gain4s 0 @VDD@
rphi1 phi1s phi1 100
rphi2 phi2s phi2 100
rgain4 gain4s gain4 100
xphases phi1 phi2 gain4 p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_phases
* load: the gain network with its analog ports held, and the cmfb switches (0.1 pF per phase)
vvin vin 0 0.7
vvcm vcm 0 0.85
vvcmi vcmi 0 0.9
xgain vin vin vcmi vcmi vcm vcm vcm vcmi p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb g1 g1b vdd vss sespa_gain
ccm1 p1 0 0.1p
ccm2 p1b 0 0.1p
ccm3 p2 0 0.1p
ccm4 p2b 0 0.1p
.control
set num_threads=1
tran 5p 206n 0 20p
* end of phase 1 (phi1 falls at 98.25 ns, phi2 rises at 101.25 ns)
meas tran phi1_fall when v(phi1)=@HALF@ fall=1 from=90n to=101n
meas tran phi2_rise when v(phi2)=@HALF@ rise=1 from=90n to=110n
meas tran p1e_fall when v(p1e)=@HALF@ fall=1 from=90n to=110n
meas tran p1eb_rise when v(p1eb)=@HALF@ rise=1 from=90n to=110n
meas tran p1_fall when v(p1)=@HALF@ fall=1 from=90n to=110n
meas tran p1b_rise when v(p1b)=@HALF@ rise=1 from=90n to=110n
meas tran p1x_fall when v(p1x)=@HALF@ fall=1 from=90n to=110n
meas tran p1xb_rise when v(p1xb)=@HALF@ rise=1 from=90n to=110n
meas tran p2_rise when v(p2)=@HALF@ rise=1 from=90n to=110n
meas tran p2b_fall when v(p2b)=@HALF@ fall=1 from=90n to=110n
meas tran p2x_rise when v(p2x)=@HALF@ rise=1 from=90n to=110n
meas tran p2xb_fall when v(p2xb)=@HALF@ fall=1 from=90n to=110n
* 10 % to 90 % edges of the switch phases
meas tran p1e_edge trig v(p1e) val=@HI@ fall=1 td=90n targ v(p1e) val=@LO@ fall=1 td=90n
meas tran p1eb_edge trig v(p1eb) val=@LO@ rise=1 td=90n targ v(p1eb) val=@HI@ rise=1 td=90n
meas tran p1_edge trig v(p1) val=@HI@ fall=1 td=90n targ v(p1) val=@LO@ fall=1 td=90n
meas tran p1b_edge trig v(p1b) val=@LO@ rise=1 td=90n targ v(p1b) val=@HI@ rise=1 td=90n
meas tran p1x_edge trig v(p1x) val=@HI@ fall=1 td=90n targ v(p1x) val=@LO@ fall=1 td=90n
meas tran p1xb_edge trig v(p1xb) val=@LO@ rise=1 td=90n targ v(p1xb) val=@HI@ rise=1 td=90n
meas tran p2_edge trig v(p2) val=@LO@ rise=1 td=90n targ v(p2) val=@HI@ rise=1 td=90n
meas tran p2b_edge trig v(p2b) val=@HI@ fall=1 td=90n targ v(p2b) val=@LO@ fall=1 td=90n
meas tran p2x_edge trig v(p2x) val=@LO@ rise=1 td=90n targ v(p2x) val=@HI@ rise=1 td=90n
meas tran p2xb_edge trig v(p2xb) val=@HI@ fall=1 td=90n targ v(p2xb) val=@LO@ fall=1 td=90n
* end of phase 2 (phi2 falls at 198.25 ns, phi1 rises at 201.25 ns)
meas tran phi2_fall when v(phi2)=@HALF@ fall=1 from=190n to=206n
meas tran phi1_rise when v(phi1)=@HALF@ rise=1 from=190n to=206n
meas tran p2_fall when v(p2)=@HALF@ fall=1 from=190n to=206n
meas tran p2b_rise when v(p2b)=@HALF@ rise=1 from=190n to=206n
meas tran p2x_fall when v(p2x)=@HALF@ fall=1 from=190n to=206n
meas tran p2xb_rise when v(p2xb)=@HALF@ rise=1 from=190n to=206n
meas tran p1e_rise when v(p1e)=@HALF@ rise=1 from=190n to=206n
meas tran p1eb_fall when v(p1eb)=@HALF@ fall=1 from=190n to=206n
meas tran p1_rise when v(p1)=@HALF@ rise=1 from=190n to=206n
meas tran p1b_fall when v(p1b)=@HALF@ fall=1 from=190n to=206n
meas tran p1x_rise when v(p1x)=@HALF@ rise=1 from=190n to=206n
meas tran p1xb_fall when v(p1xb)=@HALF@ fall=1 from=190n to=206n
meas tran g1_level find v(g1) at=150n
meas tran g1b_level find v(g1b) at=150n
echo phase_timing done
.endc
.end
