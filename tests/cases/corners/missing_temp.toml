# corner table without a temperature

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
