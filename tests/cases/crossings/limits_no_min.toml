# crossing study test limits

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ff_hot_lowv"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "B1_rise_tt"
figure = "delay.td_rise_ns"
min = 7.6
max = 8.4
corners = ["tt"]

[[spec]]
name = "B1_rise_corners"
figure = "delay.td_rise_ns"
max = 10.0
unit = "ns"

[[spec]]
name = "B1_fall_corners"
figure = "delay.td_fall_ns"
min = 6.5  # narrower than the rising row
max = 9.5
unit = "ns"

[[spec]]
name = "B2_supply"
figure = "supply.sv"
max = 0.3

[[spec]]
name = "B3_temperature"
figure = "temperature.st_ppm"
max = 1000
unit = "ppm/C"
