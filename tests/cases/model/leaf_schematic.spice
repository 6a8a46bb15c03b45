.subckt leaf a b
rschematic a b 10
+ m=1
.ends leaf
