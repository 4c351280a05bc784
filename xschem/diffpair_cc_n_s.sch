v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {diffpair_n.sym} 0 0 0 0 {name=x1 wa=4 wb=4 l=2 nf=4}
C {iopin.sym} -40 -60 0 1 {name=p1 lab=DA}
C {iopin.sym} 40 -60 0 0 {name=p2 lab=DB}
C {ipin.sym} -80 -20 0 0 {name=p3 lab=GA}
C {ipin.sym} 80 -20 0 1 {name=p4 lab=GB}
C {iopin.sym} 0 60 0 0 {name=p5 lab=S}
C {iopin.sym} 80 20 0 0 {name=p6 lab=B}
C {dummy_n.sym} 320 0 0 0 {name=xd1 w=1 l=2 count=4}
C {lab_pin.sym} 340 -30 0 1 {name=ld1t lab=S}
C {lab_pin.sym} 340 30 0 1 {name=ld1b lab=B}
