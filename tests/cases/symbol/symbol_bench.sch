v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {komdelay_8n.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -40 0 0 {name=p1 lab=CLK}
C {opin.sym} 100 -20 0 1 {name=p2 lab=OUT}
C {opin.sym} 100 20 0 1 {name=p3 lab=OUTB}
C {ipin.sym} -100 0 0 0 {name=p4 lab=IREF}
C {ipin.sym} -100 40 0 0 {name=p5 lab=PD}
C {iopin.sym} 0 -80 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p7 lab=VSS}
