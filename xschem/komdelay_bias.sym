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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 97.5 -2.5 102.5 2.5 {name=IREF dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=PD dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -60 -15 0 0 0.25 0.25 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
T {PD} -75 -6 0 0 0.18 0.18 {}
T {IREF} 75 -6 0 1 0.18 0.18 {}
T {VDD} 5 -38 0 0 0.18 0.18 {}
T {VSS} 5 26 0 0 0.18 0.18 {}
