v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mos_n.sym} 0 0 0 0 {name=x1 w=8 l=1 nf=4}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {ipin.sym} -20 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {iopin.sym} 20 0 0 0 {name=p4 lab=B}
C {dummy_n.sym} 320 0 0 0 {name=xd1 w=2 l=1 count=2}
C {lab_pin.sym} 340 -30 0 1 {name=ld1t lab=S}
C {lab_pin.sym} 340 30 0 1 {name=ld1b lab=B}
