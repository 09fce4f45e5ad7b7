* pair case with MN at W 0.84 and MP at W 1.68 in two fingers
v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP
L=0.15
W=1.68
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {ipin.sym} 20 150 0 0 {name=p1 lab=A}
