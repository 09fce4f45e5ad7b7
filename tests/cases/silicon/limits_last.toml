# the temperature row last in the file, its name after its maximum
[[spec]]
name = "B2_supply"
max = 0.3

[[spec]]
max = 900
name = "B3_temperature"
