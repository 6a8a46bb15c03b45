* cells as signoff writes them
.subckt LEAF a b
rextracted a b 20
.ends LEAF
