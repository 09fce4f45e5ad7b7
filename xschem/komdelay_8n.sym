v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTB dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -60 -55 0 0 0.2 0.2 {}
T {CLK} -75 -46 0 0 0.18 0.18 {}
T {IREF} -75 -6 0 0 0.18 0.18 {}
T {PD} -75 34 0 0 0.18 0.18 {}
T {OUT} 75 -26 0 1 0.18 0.18 {}
T {OUTB} 75 14 0 1 0.18 0.18 {}
T {VDD} 5 -58 0 0 0.18 0.18 {}
T {VSS} 5 46 0 0 0.18 0.18 {}
