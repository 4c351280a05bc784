v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
schematic=mimarray_cs.sch}
V {}
S {}
E {}
L 4 0 -40 0 -5 {}
L 4 -20 -5 20 -5 {}
L 4 -20 5 20 5 {}
L 4 0 5 0 40 {}
L 4 100 -40 100 -5 {}
L 4 80 -5 120 -5 {}
L 4 80 5 120 5 {}
L 4 100 5 100 40 {}
L 4 50 20 50 60 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=TOP1 dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=BOT1 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=TOP2 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=BOT2 dir=inout}
B 5 47.5 57.5 52.5 62.5 {name=B dir=inout}
T {@name} 25 -60 0 0 0.2 0.2 {}
T {@symname} 25 -10 0 0 0.2 0.2 {}
T {TOP1} 5 -35 0 0 0.15 0.15 {layer=7}
T {BOT1} 5 25 0 0 0.15 0.15 {layer=7}
T {TOP2} 105 -35 0 0 0.15 0.15 {layer=7}
T {BOT2} 105 25 0 0 0.15 0.15 {layer=7}
T {B} 55 45 0 0 0.15 0.15 {layer=7}
