v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -200 100 200 {}
L 4 -120 -160 -100 -160 {}
T {NREF} -95 -166 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
T {IPTAT} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
T {TRIM[5]} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {TRIM[4]} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {TRIM[3]} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {TRIM[2]} -95 34 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {TRIM[1]} -95 74 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {TRIM[0]} -95 114 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
T {EN} -95 154 0 0 0.2 0.2 {}
L 4 100 -160 120 -160 {}
T {IB1A} 95 -166 0 1 0.2 0.2 {}
L 4 100 -120 120 -120 {}
T {IB1B} 95 -126 0 1 0.2 0.2 {}
L 4 100 -80 120 -80 {}
T {IB1C} 95 -86 0 1 0.2 0.2 {}
L 4 -40 -220 -40 -200 {}
T {VDD} -50 -196 0 0 0.2 0.2 {}
L 4 0 200 0 220 {}
T {VSS} -10 184 0 0 0.2 0.2 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=NREF dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=IPTAT dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=TRIM[5] dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRIM[4] dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM[3] dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM[2] dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM[1] dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM[0] dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=EN dir=in}
B 5 117.5 -162.5 122.5 -157.5 {name=IB1A dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=IB1B dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=IB1C dir=out}
T {@symname} -90 225 0 0 0.25 0.25 {}
T {@name} -90 -240 0 0 0.2 0.2 {}
