# a temperature row without its maximum
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "B3_temperature"
figure = "temperature.st_ppm"
unit = "ppm/C"
