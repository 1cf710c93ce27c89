v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -180 100 140 {}
L 4 -120 -140 -100 -140 {}
T {VCM} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {PHA} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {PHB} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {PHC} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {IBIAS} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {EN} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {PRESET} -95 94 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {IKA} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {IKB} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {IKC} 95 14 0 1 0.2 0.2 {}
L 4 -40 -200 -40 -180 {}
T {VDD} -50 -176 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
T {VSS} -10 124 0 0 0.2 0.2 {}
B 5 -42.5 -202.5 -37.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VCM dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=PHA dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=PHB dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PHC dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=IBIAS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=PRESET dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=IKA dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IKB dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IKC dir=out}
T {@symname} -90 165 0 0 0.25 0.25 {}
T {@name} -90 -220 0 0 0.2 0.2 {}
