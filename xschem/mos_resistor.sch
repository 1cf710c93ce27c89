v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -280 -300 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -160 -300 0 0 {name=p3 lab=VC}
C {devices/iopin.sym} -40 -300 0 0 {name=p4 lab=VSS}
T {electronic resistor} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1 L=8 W=3.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=VC}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
T {W/L 3.5/8: lvt for gate room at VR} 40 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 60 0 0 {name=M2 L=8 W=3.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} 240 60 0 0 {name=l6 lab=VC}
C {devices/lab_pin.sym} 280 90 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 280 60 0 1 {name=l8 lab=VSS}
T {mirror half, drain and source swapped} 300 -15 0 0 0.16 0.16 {}
