v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
L 4 -40 -100 -40 -80 {}
T {VDD} -50 -76 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {CLK} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {TM} -75 34 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {GCLK} 75 -46 0 1 0.2 0.2 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TM dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=GCLK dir=out}
T {@symname} 20 86 0 0 0.25 0.25 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
