.include tests/cases/model/leaf_schematic.spice

.subckt upper vdd vss
xleaf vdd mid leaf
rload mid vss 1k
.ends upper
