vds and vdsat of bsim4 devices forward, in triode and backwards
* the model library is filled in by tests/test_headroom.py
.lib @LIB@ tt

vhigh high 0 1.8
vlow low 0 0.3
vnear near 0 1.75
vmid mid 0 1.0
vgate gate 0 0.8

* pmos forward in saturation, forward in triode, and backwards: its drain
* terminal sits above its source terminal
xforward low gate high high sky130_fd_pr__pfet_01v8 w=2 l=0.5
xtriode near gate high high sky130_fd_pr__pfet_01v8 w=2 l=0.5
xbackward high mid mid high sky130_fd_pr__pfet_01v8 w=2 l=0.5
xnmos high gate low 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

.control
set num_threads=1
op
echo "level device id vds vdsat" > headroom.txt
foreach device xforward xtriode xbackward
  let id = @m.{$device}.msky130_fd_pr__pfet_01v8[id]
  let vds = @m.{$device}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  echo "0 $device $&id $&vds $&vdsat" >> headroom.txt
end
let id = @m.xnmos.msky130_fd_pr__nfet_01v8[id]
let vds = @m.xnmos.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xnmos.msky130_fd_pr__nfet_01v8[vdsat]
echo "0 xnmos $&id $&vds $&vdsat" >> headroom.txt
.endc
.end
