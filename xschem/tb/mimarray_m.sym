v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
schematic=mimarray_m.sch}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TOP1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=BOT1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=TOP2 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=BOT2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {TOP1} -75 -35 0 0 0.15 0.15 {layer=7}
T {BOT1} -75 5 0 0 0.15 0.15 {layer=7}
T {TOP2} 45 -35 0 0 0.15 0.15 {layer=7}
T {BOT2} 45 5 0 0 0.15 0.15 {layer=7}
T {B} 5 45 0 0 0.15 0.15 {layer=7}
