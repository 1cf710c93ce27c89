v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {W/L 0.42/0.15: logic only} -60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MEN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VDD}
T {W/L 0.84/0.15: logic only} 240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=VSS}
T {W/L 1/4: IBIAS diode at 1 uA} -60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=T}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=VSS}
T {W/L 1/4: 1:1 copy discharges T} 240 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l17 lab=T}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l18 lab=VDD}
T {0.8 pF MIM to VDD: T falls to the Schmitt threshold in about 1 us at 1 uA, after the servo has settled} -60 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l20 lab=T}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l21 lab=EN}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l22 lab=VDD}
T {W/L 0.42/0.15: empties CT while EN is low} 240 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MS1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l23 lab=N}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l25 lab=T}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l26 lab=VSS}
T {W/L 0.5/0.5: Schmitt NMOS stack} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MS2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l27 lab=TB}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l28 lab=N}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l29 lab=T}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l30 lab=VSS}
T {W/L 0.5/0.5: Schmitt NMOS stack} 240 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l32 lab=N}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l33 lab=TB}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l34 lab=VSS}
T {W/L 0.42/0.5: raises the rising threshold} 540 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l36 lab=P}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l37 lab=T}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l38 lab=VDD}
T {W/L 1/0.5: Schmitt PMOS stack} 840 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MS5 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l39 lab=P}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l40 lab=TB}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l41 lab=T}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l42 lab=VDD}
T {W/L 1/0.5: Schmitt PMOS stack} 1140 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=MS6 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l43 lab=P}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l45 lab=TB}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l46 lab=VDD}
T {W/L 0.84/0.5: lowers the falling threshold} 1440 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l48 lab=Q}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l49 lab=ENB}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l50 lab=VDD}
T {W/L 2/0.15: NOR series pull-up} -60 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l51 lab=Q}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l52 lab=PRESET}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l53 lab=TB}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l54 lab=VDD}
T {W/L 2/0.15: NOR series pull-up, 30 fF load} 240 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l55 lab=PRESET}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l57 lab=ENB}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l58 lab=VSS}
T {W/L 0.5/0.15: NOR pull-down} 540 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l59 lab=PRESET}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l61 lab=TB}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l62 lab=VSS}
T {W/L 0.5/0.15: NOR pull-down} 840 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MK L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l63 lab=IBIAS}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l66 lab=VSS}
T {W/L 0.42/0.15: grounds the bias diode} -60 -1280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=PRESET}
