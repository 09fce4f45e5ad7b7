# corner table with a line that is not a key

[[corner]]
name = "tt"
process = "tt"
vdd 1.80
temp = 27
