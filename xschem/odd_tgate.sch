v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tgate.sym} 0 0 0 0 {name=x1 wn=85.8 wp=72.15 l=3.055 nf=15}
C {iopin.sym} -80 0 0 1 {name=p1 lab=A}
C {iopin.sym} 80 0 0 0 {name=p2 lab=B}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 60 0 0 {name=p4 lab=CLKB}
C {iopin.sym} -40 -60 0 1 {name=p5 lab=VDD}
C {iopin.sym} -40 60 0 1 {name=p6 lab=VSS}
