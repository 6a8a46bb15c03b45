* Estimated wiring between the leaves, on the nets of the sespa level. It
* stays out of spice/sespa.spice, which is the LVS source of the macro and
* holds no ideal element. A bench that instantiates sespa as xdut places it
* on the level's nets by their hierarchical names:
*   xwires xdut.sump xdut.sumn 0 sespa_top_wires
.subckt sespa_top_wires sump sumn vss
* summing nodes, each side
csump sump vss 30f
csumn sumn vss 30f
.ends sespa_top_wires
