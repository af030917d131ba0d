v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 0 20 0 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=A dir=inout}
