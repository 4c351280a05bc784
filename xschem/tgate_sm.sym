v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
schematic=tgate_sm.sch}
V {}
S {}
E {}
L 4 -80 0 -40 0 {}
L 4 40 0 80 0 {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -40 -60 -40 -40 {}
L 4 -40 40 -40 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=CLK dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=CLKB dir=in}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDD dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
T {@name} 45 -40 0 0 0.2 0.2 {}
T {@symname} -30 -12.5 0 0 0.2 0.2 {}
T {A} -75 -15 0 0 0.15 0.15 {layer=7}
T {B} 65 -15 0 0 0.15 0.15 {layer=7}
T {CLK} 5 -55 0 0 0.15 0.15 {layer=7}
T {CLKB} 5 45 0 0 0.15 0.15 {layer=7}
T {VDD} -35 -55 0 0 0.15 0.15 {layer=7}
T {VSS} -35 45 0 0 0.15 0.15 {layer=7}
