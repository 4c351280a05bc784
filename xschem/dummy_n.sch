v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=w
L=l
nf=1
mult=count
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=T}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=B}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=T}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=B}
