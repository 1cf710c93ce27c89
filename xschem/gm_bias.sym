v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -140 100 180 {}
L 4 -120 -100 -100 -100 {}
T {EN} -95 -106 0 0 0.2 0.2 {}
L 4 100 -100 120 -100 {}
T {IBOA1} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {IBOA2} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {IBOA3} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {ICMP} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {IREL} 95 54 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
T {IPTAT} 95 94 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
T {IAMP} 95 134 0 1 0.2 0.2 {}
L 4 -40 -160 -40 -140 {}
T {VDD} -50 -136 0 0 0.2 0.2 {}
L 4 0 180 0 200 {}
T {VSS} -10 164 0 0 0.2 0.2 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=EN dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=IBOA1 dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=IBOA2 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IBOA3 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ICMP dir=out}
B 5 117.5 57.5 122.5 62.5 {name=IREL dir=out}
B 5 117.5 97.5 122.5 102.5 {name=IPTAT dir=out}
B 5 117.5 137.5 122.5 142.5 {name=IAMP dir=out}
T {@symname} -90 205 0 0 0.25 0.25 {}
T {@name} -90 -180 0 0 0.2 0.2 {}
