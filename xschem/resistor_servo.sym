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
L 4 100 -30 80 -30 {}
L 4 100 -10 80 -10 {}
L 4 -100 -30 -80 -30 {}
L 4 100 10 80 10 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 100 30 80 30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VDD dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VCM dir=in}
B 5 97.5 7.5 102.5 12.5 {name=VR dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IREP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=ITEST dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
B 5 97.5 27.5 102.5 32.5 {name=VC dir=out}
T {VDD} 75 -36 0 1 0.2 0.2 {}
T {VSS} 75 -16 0 1 0.2 0.2 {}
T {VCM} -75 -36 0 0 0.2 0.2 {}
T {VR} 75 4 0 1 0.2 0.2 {}
T {IREP} -75 -16 0 0 0.2 0.2 {}
T {ITEST} -75 4 0 0 0.2 0.2 {}
T {EN} -75 24 0 0 0.2 0.2 {}
T {VC} 75 24 0 1 0.2 0.2 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} -70 65 0 0 0.2 0.2 {}
