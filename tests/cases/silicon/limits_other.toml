# rows of other names only, one with its maximum last
[[spec]]
name = "B2_supply"
figure = "supply.sv"
max = 0.3

[[spec]]
figure = "temperature.st_ppm"
name = "B3_temperature_stretch"
max = 400
