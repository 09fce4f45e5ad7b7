* a resistor inside the cell
.subckt pair A Y VDD VSS
R1 A Y 1k
.ends
