v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="* @name @symname w=@w l=@l count=@count for LVS only"
lvs_format="@name @pinlist @symname w=@w l=@l count=@count"
template="name=x1 w=1 l=0.5 count=2"}
V {}
S {}
E {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 -17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -2.5 -15 -2.5 15 {}
L 4 -2.5 0 -10 0 {}
L 4 -10 0 -10 30 {}
L 4 -10 30 20 30 {}
B 5 17.5 -32.5 22.5 -27.5 {name=T dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=B dir=inout}
T {@name} -15 -30 0 1 0.2 0.2 {}
T {@symname} 30 -25 0 0 0.2 0.2 {}
T {@w / @l x@count} 30 5 0 0 0.2 0.2 {layer=13}
