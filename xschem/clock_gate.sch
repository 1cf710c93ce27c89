v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=CLKB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=N1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {W/L 1.5/0.15: three-high stack, fall near the inverter} -60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l6 lab=N2}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=TM}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VSS}
T {W/L 1.5/0.15: stack} 240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=N2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
T {W/L 1.5/0.15: stack} 540 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l15 lab=CLK}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l16 lab=VDD}
T {W/L 1/0.15: one of three pull-ups} 840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l18 lab=CLKB}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l19 lab=TM}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l20 lab=VDD}
T {W/L 1/0.15: pull-up} 1140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l22 lab=CLKB}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l24 lab=VDD}
T {W/L 1/0.15: pull-up} 1440 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l25 lab=GCLK}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l27 lab=CLKB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l28 lab=VSS}
T {W/L 1/0.15: drives 20 fF in 0.3 ns} -60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l30 lab=GCLK}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l31 lab=CLKB}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l32 lab=VDD}
T {W/L 2/0.15: twice the NMOS for equal edges} 240 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=TM}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=GCLK}
