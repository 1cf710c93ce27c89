v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
L 4 -40 -120 -40 -100 {}
T {VDD} -50 -96 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} -10 84 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {INP} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {EN} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {IBIAS} -75 54 0 0 0.2 0.2 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=in}
T {@symname} 20 106 0 0 0.25 0.25 {}
T {@name} -60 -140 0 0 0.2 0.2 {}
