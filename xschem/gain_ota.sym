v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 100 0 80 0 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=ITAIL dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
T {VDD} 75 -46 0 1 0.2 0.2 {}
T {VSS} 75 -26 0 1 0.2 0.2 {}
T {INP} -75 -36 0 0 0.2 0.2 {}
T {INN} -75 -16 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {ITAIL} -75 4 0 0 0.2 0.2 {}
T {EN} -75 24 0 0 0.2 0.2 {}
T {@symname} -70 -100 0 0 0.3 0.3 {}
T {@name} -70 75 0 0 0.2 0.2 {}
