# corner table naming a process that no kit here has

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.80
temp = 27
