* Tian probe at the core inputs of sespa_loops, with differential injection.
* This file is included inside a .control block (see op_level.spice); it
* sweeps $sweep and writes both injections' records to $loop_file, which
* tools/sespa_loop.py reads.

alter @v.xdut.vdmp[acmag] = 1
alter @v.xdut.vdmn[acmag] = -1
ac $sweep
set plot_voltage = "$curplot"
alter @v.xdut.vdmp[acmag] = 0
alter @v.xdut.vdmn[acmag] = 0
alter @i.xdut.idmp[acmag] = 1
alter @i.xdut.idmn[acmag] = -1
ac $sweep
alter @i.xdut.idmp[acmag] = 0
alter @i.xdut.idmn[acmag] = 0
let vx1 = ({$plot_voltage}.v(xdut.inp) - {$plot_voltage}.v(xdut.inn))/2
let ix1 = ({$plot_voltage}.i(v.xdut.vdmp) - {$plot_voltage}.i(v.xdut.vdmn))/2
let vx2 = (v(xdut.inp) - v(xdut.inn))/2
let ix2 = (i(v.xdut.vdmp) - i(v.xdut.vdmn))/2
wrdata $loop_file vx1 ix1 vx2 ix2
