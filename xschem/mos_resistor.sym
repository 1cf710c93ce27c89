v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 -100 0 -80 0 {}
L 4 100 20 80 20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=A dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=B dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VC dir=in}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {A} 75 -26 0 1 0.2 0.2 {}
T {B} 75 -6 0 1 0.2 0.2 {}
T {VC} -75 -6 0 0 0.2 0.2 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} -70 -80 0 0 0.3 0.3 {}
T {@name} -70 55 0 0 0.2 0.2 {}
