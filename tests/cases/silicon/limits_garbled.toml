# a temperature row whose maximum is not a number
[[spec]]
name = "B3_temperature"
figure = "temperature.st_ppm"
max = 1e3x
