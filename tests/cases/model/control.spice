op
print v(xtop.mid)
