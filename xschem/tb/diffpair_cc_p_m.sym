v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
schematic=diffpair_cc_p_m.sch}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -40 -60 -40 -40 {}
L 4 40 -60 40 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 40 0 60 {}
L 4 60 20 80 20 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=DA dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=DB dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GA dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=GB dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
T {@name} 65 -40 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {DA} -55 -55 0 0 0.15 0.15 {layer=7}
T {DB} 45 -55 0 0 0.15 0.15 {layer=7}
T {GA} -75 -35 0 0 0.15 0.15 {layer=7}
T {GB} 65 -35 0 0 0.15 0.15 {layer=7}
T {S} 5 45 0 0 0.15 0.15 {layer=7}
T {B} 65 5 0 0 0.15 0.15 {layer=7}
