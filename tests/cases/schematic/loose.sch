v {xschem version=3.4.7 file_version=1.2
}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN
L=@L@
W=@W@
nf=@nf@
model=nfet_01v8
}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP
L=@L@
W=@W@
nf=@nf@
model=pfet_01v8
}
T {W=@W@} 100 300 0 0 0.3 0.3 {}
