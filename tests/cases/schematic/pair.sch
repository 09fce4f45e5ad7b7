v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN
L=@L@
W=@W@
nf=@nf@
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP
L=@L@
W=@W@
nf=@nf@
mult=1
model=pfet_01v8
spiceprefix=X
}
C {ipin.sym} 20 150 0 0 {name=p1 lab=A}
