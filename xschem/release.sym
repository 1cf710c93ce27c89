v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 -40 -80 -40 -60 {}
T {VDD} -50 -56 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {VSS} -10 44 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {EN} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {IBIAS} -75 14 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {PRESET} 75 -26 0 1 0.2 0.2 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=PRESET dir=out}
T {@symname} 20 66 0 0 0.25 0.25 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
