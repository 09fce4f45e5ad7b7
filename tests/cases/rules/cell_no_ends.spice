* fit cell case with no end of cell
.subckt cell Q QB VDD VSS
C1 Q VSS 10f
C2 QB VSS 12f
