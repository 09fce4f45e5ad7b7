* a cell with no devices
.subckt pair A Y VDD VSS
.ends
