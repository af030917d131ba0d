v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 0 -100 0 -67.14 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 100 0 67.14 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -40 100 -40 78.57 {}
B 5 -42.5 97.5 -37.5 102.5 {name=IBIAS dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VINP dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VINN dir=in}
L 4 100 40 60 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VOUTP dir=out}
L 4 100 -40 60 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUTN dir=out}
L 4 -40 -100 -40 -78.57 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VCMFB dir=in}
T {VDD} 4 -58 0 0 0.15 0.15 {}
T {VSS} 4 50 0 0 0.15 0.15 {}
T {IBIAS} -36 58 0 0 0.15 0.15 {}
T {VINP} -75 -46 0 0 0.2 0.2 {}
T {VINN} -75 34 0 0 0.2 0.2 {}
T {VOUTP} 55 34 0 1 0.2 0.2 {}
T {VOUTN} 55 -46 0 1 0.2 0.2 {}
T {VCMFB} -36 -68 0 0 0.15 0.15 {}
T {+} -92 -58 0 0 0.3 0.3 {}
T {-} -92 22 0 0 0.3 0.3 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
