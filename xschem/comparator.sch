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
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=VSS}
T {W/L 4/2: IBIAS diode at 5 uA} -60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MT[1:0] L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=VSS}
T {two diode units: 10 uA tail} 240 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l20 lab=VSS}
T {LVT W/L 8/0.5: near weak inversion, so IH/gm sets the hysteresis; tail 0.19 V above VSS at ss_cold} -60 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -600 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l21 lab=B}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l23 lab=INN}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l24 lab=VSS}
T {LVT W/L 8/0.5: pair} 240 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=M3 L=1 W=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l26 lab=A}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l27 lab=A}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l28 lab=VDD}
T {LVT 4 x 0.5/1: diode load} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -800 0 0 {name=M4 L=1 W=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l30 lab=B}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l31 lab=B}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l32 lab=VDD}
T {LVT 4 x 0.5/1: diode load} 240 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MHA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l34 lab=H}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l35 lab=Y}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l36 lab=VSS}
T {W/L 0.42/0.15: IH into A while OUT is high} 540 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MHB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l37 lab=B}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l38 lab=H}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l39 lab=Z}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l40 lab=VSS}
T {W/L 0.42/0.15: IH into B while OUT is low} 840 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MH L=20 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l105 lab=H}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l107 lab=IBIAS}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l108 lab=VSS}
T {W/L 3.5/20: IH = 0.44 uA, 1/23 of the tail, for 10 mV of hysteresis} 1140 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=M7 L=1 W=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l42 lab=C}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l43 lab=A}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l44 lab=VDD}
T {LVT 4 x 0.5/1: copies the A-side current} -60 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1000 0 0 {name=M8 L=1 W=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l46 lab=D}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l47 lab=B}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l48 lab=VDD}
T {LVT 4 x 0.5/1: equal to M7, so that D turns where IH balances the pair} 240 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=M9 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l49 lab=C}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l51 lab=C}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l52 lab=VSS}
T {W/L 1/2: mirror diode} 540 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=M10 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l53 lab=D}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l55 lab=C}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l56 lab=VSS}
T {W/L 1/2: pulls D low when INP is high} 840 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l57 lab=Y}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l59 lab=D}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l60 lab=VSS}
T {W/L 0.42/0.15: inverter} -60 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l62 lab=Y}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l63 lab=D}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l64 lab=VDD}
T {W/L 0.84/0.15: inverter} 240 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l65 lab=Z}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l66 lab=N1}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l67 lab=Y}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l68 lab=VSS}
T {W/L 0.84/0.15: NAND with EN} 540 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1200 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l69 lab=N1}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l71 lab=EN}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l72 lab=VSS}
T {W/L 0.84/0.15: NAND with EN} 840 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -1230 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1220 -1170 0 1 {name=l74 lab=Z}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l75 lab=Y}
C {devices/lab_pin.sym} 1220 -1200 0 1 {name=l76 lab=VDD}
T {W/L 0.84/0.15: NAND pull-up} 1140 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1200 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l78 lab=Z}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l79 lab=EN}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l80 lab=VDD}
T {W/L 0.84/0.15: NAND pull-up} 1440 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l81 lab=OUT}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l83 lab=Z}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l84 lab=VSS}
T {W/L 1/0.15: drives 20 fF} -60 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1400 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1430 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 320 -1370 0 1 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 280 -1400 0 0 {name=l87 lab=Z}
C {devices/lab_pin.sym} 320 -1400 0 1 {name=l88 lab=VDD}
T {W/L 2/0.15: output pull-up} 240 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1600 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1630 0 1 {name=l89 lab=IBIAS}
C {devices/lab_pin.sym} 20 -1570 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l91 lab=ENB}
C {devices/lab_pin.sym} 20 -1600 0 1 {name=l92 lab=VSS}
T {W/L 0.42/0.15: grounds the bias diode} -60 -1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1600 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1630 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 320 -1570 0 1 {name=l94 lab=A}
C {devices/lab_pin.sym} 280 -1600 0 0 {name=l95 lab=EN}
C {devices/lab_pin.sym} 320 -1600 0 1 {name=l96 lab=VDD}
T {W/L 0.42/0.15: turns the loads off} 240 -1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1600 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1630 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 620 -1570 0 1 {name=l98 lab=B}
C {devices/lab_pin.sym} 580 -1600 0 0 {name=l99 lab=EN}
C {devices/lab_pin.sym} 620 -1600 0 1 {name=l100 lab=VDD}
T {W/L 0.42/0.15: turns the loads off} 540 -1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1600 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -1630 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 920 -1570 0 1 {name=l102 lab=D}
C {devices/lab_pin.sym} 880 -1600 0 0 {name=l103 lab=EN}
C {devices/lab_pin.sym} 920 -1600 0 1 {name=l104 lab=VDD}
T {W/L 0.42/0.15: parks D high, no crowbar} 840 -1680 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -400 -440 0 0 {name=p7 lab=IBIAS}
