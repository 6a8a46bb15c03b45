assembly check deck
.include tests/cases/model/upper.spice

vsupply vdd 0 1.8
xtop vdd 0 upper

.control
.include tests/cases/model/control.spice
.endc
.end
