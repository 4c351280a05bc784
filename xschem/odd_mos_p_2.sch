v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mos_p.sym} 0 0 0 0 {name=x1 w=9.485 l=3.525 nf=1}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {ipin.sym} -20 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {iopin.sym} 20 0 0 0 {name=p4 lab=B}
