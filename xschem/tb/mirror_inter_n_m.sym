v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
schematic=mirror_inter_n_m.sch}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -40 -60 -40 -40 {}
L 4 40 -60 40 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=IN dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
T {@name} 65 -40 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {IN} -55 -55 0 0 0.15 0.15 {layer=7}
T {OUT} 45 -55 0 0 0.15 0.15 {layer=7}
T {S} 5 45 0 0 0.15 0.15 {layer=7}
T {B} 65 -15 0 0 0.15 0.15 {layer=7}
