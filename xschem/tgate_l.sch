v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tgate.sym} 0 0 0 0 {name=x1 wn=75 wp=150 l=0.5 nf=15}
C {iopin.sym} -80 0 0 1 {name=p1 lab=A}
C {iopin.sym} 80 0 0 0 {name=p2 lab=B}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 60 0 0 {name=p4 lab=CLKB}
C {iopin.sym} -40 -60 0 1 {name=p5 lab=VDD}
C {iopin.sym} -40 60 0 1 {name=p6 lab=VSS}
C {dummy_n.sym} 320 0 0 0 {name=xd1 w=5 l=0.5 count=1}
C {lab_pin.sym} 340 -30 0 1 {name=ld1t lab=A}
C {lab_pin.sym} 340 30 0 1 {name=ld1b lab=VSS}
C {dummy_n.sym} 440 0 0 0 {name=xd2 w=5 l=0.5 count=1}
C {lab_pin.sym} 460 -30 0 1 {name=ld2t lab=B}
C {lab_pin.sym} 460 30 0 1 {name=ld2b lab=VSS}
C {dummy_p.sym} 560 0 0 0 {name=xd3 w=10 l=0.5 count=1}
C {lab_pin.sym} 580 -30 0 1 {name=ld3t lab=A}
C {lab_pin.sym} 580 30 0 1 {name=ld3b lab=VDD}
C {dummy_p.sym} 680 0 0 0 {name=xd4 w=10 l=0.5 count=1}
C {lab_pin.sym} 700 -30 0 1 {name=ld4t lab=B}
C {lab_pin.sym} 700 30 0 1 {name=ld4b lab=VDD}
