* The drawn core alone with its bias, held in the amplifying phase. The
* inputs come from the bench's servo through 0 V probes, and the common-mode
* loop is broken between the cmfb output and the ota's control, as in
* sespa_loops.

.subckt sespa_core_held inputp inputn voutp voutn vcm ibias vcmfb p1 p1b p2 p2b vdd vss
xbias ibias vtail vcmi vpsrc vnsnk vcasn vcasp vdd vss sespa_bias
xcore inp inn voutp voutn vcmfb vcmctl vcm vtail vpsrc vnsnk vcasn vcasp p1 p1b p2 p2b vdd vss sespa_core

* differential input
vdmp inp inputp dc 0 ac 0
vdmn inn inputn dc 0 ac 0

* common-mode loop
vcm1 vcmctl vcmfb dc 0 ac 0
.ends sespa_core_held
