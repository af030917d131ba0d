v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {no_such_symbol.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
