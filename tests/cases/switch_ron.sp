* sespa switch test: on-resistance of each distinct transmission gate of sespa_gain, node swept 0 V to vdd
* filled in by tests/test_switches.py: model library, corner, temperature, vdd and the gates under test
.lib @LIB@ @CORNER@
.option num_threads=1
.temp @TEMP@
vdd vdd 0 @VDD@
vss vss 0 0
* the swept node; each gate sits between it and a node 1 mV above it
vx x 0 0
@SWITCHES@
.control
set num_threads=1
dc vx 0 @VDD@ 0.005
@LETS@
set wr_singlescale
set wr_vecnames
wrdata ron.txt @VECS@
echo switch_ron done
.endc
.end
