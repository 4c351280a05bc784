v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mirror_n.sym} 0 0 0 0 {name=x1 wa=4 wb=4 l=1 nfa=4 nfb=4}
C {iopin.sym} -40 -60 0 1 {name=p1 lab=IN}
C {iopin.sym} 40 -60 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 60 0 0 {name=p3 lab=S}
C {iopin.sym} 80 0 0 0 {name=p4 lab=B}
C {dummy_n.sym} 320 0 0 0 {name=xd1 w=1 l=1 count=4}
C {lab_pin.sym} 340 -30 0 1 {name=ld1t lab=S}
C {lab_pin.sym} 340 30 0 1 {name=ld1b lab=B}
