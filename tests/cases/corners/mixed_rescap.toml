# corner with nominal resistors and high capacitors, which the kit has no file for

[[corner]]
name = "odd"
process = "tt"
vdd = 1.80
temp = 27
cap = "high"
